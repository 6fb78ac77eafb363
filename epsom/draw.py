import klayout.db as db

from epsom import pcells
from epsom.geometry import (contact_shapes, contact_strip, gate_positions, npc_drawn, rails,
                            row_extent, strips_with_regions)
from epsom.rules import nm

SUPPLY_PINS = {"VGND": 0, "VPWR": 1}


def _layer(layout, rules, name):
    number, datatype = rules.layer(name)
    return layout.layer(db.LayerInfo(number, datatype))


def _band(top, layout, rules, name, bottom_y, top_y, left, right):
    top.shapes(_layer(layout, rules, name)).insert(db.Box(left, nm(bottom_y), right, nm(top_y)))


def _place(top, layout, name, parameters, x, y):
    cell = layout.create_cell(name, pcells.LIBRARY, parameters)
    top.insert(db.CellInstArray(cell.cell_index(), db.Trans(x, y)))


def _template(top, layout, rules, placement):
    t = rules["template"]
    width = placement.width
    overhang = nm(t["nwell_overhang"])
    _band(top, layout, rules, "nwell", *t["nwell"], -overhang, width + overhang)
    for name in ("hvtp", "nsdm", "psdm"):
        _band(top, layout, rules, name, *t[name], 0, width)
    top.shapes(_layer(layout, rules, "areaid_sc")).insert(db.Box(0, 0, width, nm(t["height"])))
    for net, boxes in rails(width, rules).items():
        for box in boxes:
            if box.layer == "mcon":
                _place(top, layout, "ViaStack", {}, (box.left + box.right) // 2,
                       (box.bottom + box.top) // 2)
            else:
                top.shapes(_layer(layout, rules, box.layer)).insert(
                    db.Box(box.left, box.bottom, box.right, box.top))


def _contact_parameters(region, rules, placement, origin_x, origin_y):
    if not region or not region.contacted:
        return 0, 0.0, 0.0, 0.0, 0.0, 0.0
    licons, strip = contact_strip(region, rules, placement)
    first, last = licons[0], licons[-1]
    return (len(licons), (region.contact_x - origin_x) / 1000, (first.bottom - origin_y) / 1000,
            (first.bottom - strip.bottom) / 1000, (strip.top - last.top) / 1000,
            (strip.right - first.right) / 1000)


def _stacks(top, layout, placement, rules):
    """One TransistorStack for each run of equal-width fingers in a strip."""
    length = nm(rules["devices"]["gate_length"])
    half = length // 2
    reach = rules.rule_nm("poly.7")
    x_of = gate_positions(placement.columns)
    for row, strip, strip_regions in strips_with_regions(placement):
        runs, start = [], 0
        for index in range(1, len(strip) + 1):
            if index == len(strip) or strip[index].width != strip[start].width:
                runs.append((start, index))
                start = index
        for start, end in runs:
            gates = strip[start:end]
            width = gates[0].width
            bottom, _ = row_extent(row, width, rules)
            left_region, right_region = strip_regions[start], strip_regions[end]
            left_x = x_of[id(gates[0])] - half
            right_x = x_of[id(gates[-1])] + half
            if start > 0 and strip[start - 1].width < width:
                left_edge, left_region = left_x - reach, None
            else:
                left_edge = left_region.left
            if end < len(strip) and strip[end].width < width:
                right_edge, right_region = right_x + reach, None
            else:
                right_edge = right_region.right
            widths = [left_x - left_edge]
            for a, b in zip(gates, gates[1:]):
                widths.append(x_of[id(b)] - x_of[id(a)] - length)
            widths.append(right_edge - right_x)
            inner = strip_regions[start + 1:end]
            starts = [left_edge] + [x_of[id(g)] + half for g in gates]
            contacts = [_contact_parameters(r, rules, placement, x, bottom)
                        for r, x in zip([left_region] + inner + [right_region], starts)]
            parameters = {
                "device": rules["devices"][row], "width": width / 1000,
                "length": length / 1000, "gates": [g.net for g in gates],
                "regions": [w / 1000 for w in widths],
                "licons": [c[0] for c in contacts], "licon_x": [c[1] for c in contacts],
                "licon_y": [c[2] for c in contacts], "below": [c[3] for c in contacts],
                "above": [c[4] for c in contacts], "beside": [c[5] for c in contacts]}
            _place(top, layout, "TransistorStack", parameters, left_edge, bottom)


def _contacts(top, layout, rules, routing, placement):
    """The router's poly contacts, and the npc strip with each contact's npc merged in.

    Gaps and notches in npc narrower than npc.2 are filled, so that every contact's
    npc joins the strip or stands npc.2 clear of it.
    """
    npc = db.Region(db.Box(0, placement.npc[0], placement.width, placement.npc[1]))
    for _, x, y, wide in routing.contacts:
        _place(top, layout, "PolyContact", {"wide": wide}, x, y)
        box = npc_drawn(contact_shapes(x, y, rules, wide)[3], placement.npc, placement.width, rules)
        npc.insert(db.Box(box.left, box.bottom, box.right, box.top))
    half = rules.rule_nm("npc.2") // 2
    closed = npc.merged().sized(half).sized(-half)
    closed &= db.Region(db.Box(0, 0, placement.width, nm(rules["template"]["height"])))
    top.shapes(_layer(layout, rules, "npc")).insert(closed)


def _wires(top, layout, rules, routing):
    for net, layers in routing.layers.items():
        for layer, region in layers.items():
            if layer != "mcon":
                top.shapes(_layer(layout, rules, layer)).insert(region)
    for names in routing.wires.values():
        for name in names:
            if name[0] == "via":
                _place(top, layout, "ViaStack", {}, name[1], name[2])


def _pins(top, layout, rules, routing, placement):
    """Each signal pin is its net's whole li1, labelled at its chosen access point."""
    t = rules["template"]
    height = nm(t["height"])
    width = placement.width
    text_size = 100
    for net, point in routing.access.items():
        top.shapes(_layer(layout, rules, "li1_pin")).insert(routing.layers[net]["li1"])
        label = db.Text(net, db.Trans(point.x, point.y))
        label.size = text_size
        top.shapes(_layer(layout, rules, "li1_label")).insert(label)
    half = nm(t["li1_rail_width"]) // 2
    x = nm(t["rail_mcon_offset"])
    for net, level in SUPPLY_PINS.items():
        y = level * height
        rail = nm(t["met1_rail_width"]) // 2
        top.shapes(_layer(layout, rules, "met1_pin")).insert(db.Box(0, y - rail, width, y + rail))
        top.shapes(_layer(layout, rules, "met1_label")).insert(db.Text(net, db.Trans(x, y)))
    for net, pin, label, y in (("VPB", "nwell_pin", "nwell_label", height),
                               ("VNB", "pwell_pin", "pwell_label", 0)):
        top.shapes(_layer(layout, rules, pin)).insert(db.Box(x - half, y - half, x + half, y + half))
        top.shapes(_layer(layout, rules, label)).insert(db.Text(net, db.Trans(x, y)))


def draw(name, placement, routing, rules, path):
    pcells.register()
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    _template(top, layout, rules, placement)
    _stacks(top, layout, placement, rules)
    _contacts(top, layout, rules, routing, placement)
    _wires(top, layout, rules, routing)
    _pins(top, layout, rules, routing, placement)
    top.flatten(True)
    layout.cleanup()
    for index in layout.layer_indexes():
        region = db.Region(top.shapes(index))
        texts = [shape.text for shape in top.shapes(index).each(db.Shapes.STexts)]
        top.shapes(index).clear()
        top.shapes(index).insert(region.merged())
        for text in texts:
            top.shapes(index).insert(text)
    layout.write(str(path))
    return layout
