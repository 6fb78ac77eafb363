import klayout.db as db

from epsom import rules as rule_table
from epsom.rules import nm

LIBRARY = "EPSOM"
_rules = None


def table():
    global _rules
    if _rules is None:
        _rules = rule_table.load()
    return _rules


def _layer(layout, name):
    number, datatype = table().layer(name)
    return layout.layer(db.LayerInfo(number, datatype))


def _box(cell, layout, name, left, bottom, right, top):
    cell.shapes(_layer(layout, name)).insert(db.Box(left, bottom, right, top))


def _numbers(values):
    return [float(v) for v in values]


class DiffContact(db.PCellDeclarationHelper):
    """A column of licons on diffusion, covered by an li1 strip.

    The origin is the centre of the bottom edge of the lowest licon.
    """

    def __init__(self):
        super().__init__()
        self.param("licons", self.TypeInt, "licons in the column", default=1)
        self.param("below", self.TypeDouble, "li1 below the lowest licon (um)", default=0.08)
        self.param("above", self.TypeDouble, "li1 above the highest licon (um)", default=0.08)
        self.param("beside", self.TypeDouble, "li1 left and right of the licons (um)", default=0.0)

    def display_text_impl(self):
        return f"DiffContact(n={self.licons})"

    def produce_impl(self):
        r = table()
        size = r.rule_nm("licon.1")
        pitch = size + r.rule_nm("licon.2")
        half = size // 2
        for k in range(self.licons):
            _box(self.cell, self.layout, "licon", -half, k * pitch, half, k * pitch + size)
        top = (self.licons - 1) * pitch + size
        side = nm(self.beside)
        _box(self.cell, self.layout, "li1", -half - side, -nm(self.below), half + side,
             top + nm(self.above))


class PolyContact(db.PCellDeclarationHelper):
    """A licon on a poly pad under li1 as wide as the licon, the pad taking licon.8a and
    the li1 li.5 above and below. A wide contact takes them left and right instead.
    The origin is the licon centre."""

    def __init__(self):
        super().__init__()
        self.param("wide", self.TypeBoolean, "pad and li1 long in x", default=False)

    def display_text_impl(self):
        return "PolyContact" + (" wide" if self.wide else "")

    def produce_impl(self):
        r = table()
        half = r.rule_nm("licon.1") // 2
        pad_x, pad_y = half + r.rule_nm("licon.8"), half + r.rule_nm("licon.8a")
        li1_x, li1_y = half, half + r.rule_nm("li.5")
        if self.wide:
            pad_x, pad_y, li1_x, li1_y = pad_y, pad_x, li1_y, li1_x
        _box(self.cell, self.layout, "licon", -half, -half, half, half)
        _box(self.cell, self.layout, "poly", -pad_x, -pad_y, pad_x, pad_y)
        _box(self.cell, self.layout, "li1", -li1_x, -li1_y, li1_x, li1_y)


class ViaStack(db.PCellDeclarationHelper):
    """An mcon from li1 to met1; met1 runs along x. The origin is the mcon centre."""

    def __init__(self):
        super().__init__()

    def display_text_impl(self):
        return "ViaStack"

    def produce_impl(self):
        r = table()
        half = r.rule_nm("ct.1") // 2
        long = half + r.rule_nm("met1.5")
        short = half + r.rule_nm("met1.4")
        _box(self.cell, self.layout, "mcon", -half, -half, half, half)
        _box(self.cell, self.layout, "li1", -half, -half, half, half)
        _box(self.cell, self.layout, "met1", -long, -short, long, short)


class TransistorStack(db.PCellDeclarationHelper):
    """Fingers of one width in a row on one diffusion, with its contacted regions.

    The origin is the lower left corner of the diffusion. regions gives the width
    of each diffusion region from the left end to the right end, one more than
    there are gates. licons gives the licon count of each region (0 where it is
    not contacted); licon_x, licon_y, below and above place each contact column.
    """

    def __init__(self):
        super().__init__()
        self.param("device", self.TypeString, "kit device", default="nfet_01v8")
        self.param("width", self.TypeDouble, "finger width (um)", default=0.42)
        self.param("length", self.TypeDouble, "gate length (um)", default=0.15)
        self.param("gates", self.TypeList, "gate nets, left to right", default=["G"])
        self.param("regions", self.TypeList, "region widths (um)", default=[0.265, 0.265])
        self.param("licons", self.TypeList, "licons of each region", default=[1, 1])
        self.param("licon_x", self.TypeList, "contact column in each region, from its left (um)",
                   default=[0.14, 0.14])
        self.param("licon_y", self.TypeList, "lowest licon of each region (um)", default=[0.06, 0.06])
        self.param("below", self.TypeList, "li1 below each column (um)", default=[0.08, 0.08])
        self.param("above", self.TypeList, "li1 above each column (um)", default=[0.08, 0.08])
        self.param("beside", self.TypeList, "li1 left and right of each column (um)",
                   default=[0.0, 0.0])

    def display_text_impl(self):
        return f"TransistorStack({self.device}, w={self.width}, {len(self.gates)} gates)"

    def coerce_parameters_impl(self):
        if len(self.regions) != len(self.gates) + 1:
            raise ValueError("a stack needs one region more than it has gates")

    def produce_impl(self):
        r = table()
        width = nm(self.width)
        length = nm(self.length)
        endcap = r.rule_nm("poly.8")
        regions = [nm(v) for v in _numbers(self.regions)]
        licons = [int(float(v)) for v in self.licons]
        licon_x = [nm(v) for v in _numbers(self.licon_x)]
        licon_y = [nm(v) for v in _numbers(self.licon_y)]
        below = _numbers(self.below)
        above = _numbers(self.above)
        beside = _numbers(self.beside)
        total = sum(regions) + length * len(self.gates)
        _box(self.cell, self.layout, "diff", 0, 0, total, width)
        x = 0
        for index, region in enumerate(regions):
            if licons[index]:
                contact = self.layout.create_cell("DiffContact", LIBRARY, {
                    "licons": licons[index], "below": below[index], "above": above[index],
                    "beside": beside[index]})
                self.cell.insert(db.CellInstArray(contact.cell_index(),
                                                  db.Trans(x + licon_x[index], licon_y[index])))
            x += region
            if index < len(self.gates):
                _box(self.cell, self.layout, "poly", x, -endcap, x + length, width + endcap)
                x += length


class EpsomLibrary(db.Library):
    def __init__(self):
        super().__init__()
        self.description = "epsom_hd synthesiser cells"
        for declaration in (TransistorStack, DiffContact, PolyContact, ViaStack):
            self.layout().register_pcell(declaration.__name__, declaration())
        self.register(LIBRARY)


_library = None


def register():
    global _library
    if _library is None:
        _library = EpsomLibrary()
    return _library
