import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

DEFAULT_PATH = Path(__file__).resolve().parent.parent / "rules" / "sky130_hd.toml"

REQUIRED = {
    "layers": ["diff", "poly", "licon", "li1", "li1_label", "li1_pin", "mcon", "met1",
               "met1_label", "met1_pin", "nwell", "nwell_label", "nwell_pin",
               "pwell_label", "pwell_pin", "npc", "nsdm", "psdm", "hvtp", "areaid_sc"],
    "template": ["height", "site", "site_width", "met1_rail_width", "li1_rail_width",
                 "rail_mcon_pitch", "rail_mcon_offset", "nwell", "nwell_overhang", "hvtp",
                 "nsdm", "psdm", "npc", "diff_to_edge", "poly_to_edge",
                 "lower_diff_bottom", "upper_diff_top", "one_row_contact_y", "rail_licons",
                 "two_row_contact_y"],
    "tracks": ["li1_x_offset", "li1_x_pitch", "li1_y_offset", "li1_y_pitch",
               "met1_x_offset", "met1_x_pitch", "met1_y_offset", "met1_y_pitch", "li1_level_pitch"],
    "devices": ["lower", "narrow_lower", "upper", "narrow_upper", "gate_length", "model_min_width", "drc_min_width",
                "lower_max_width", "upper_max_width", "unfoldable_lower"],
    "rules": ["difftap.1", "difftap.3", "diff/tap.8", "diff/tap.9", "poly.1a", "poly.2",
              "poly.4", "poly.7", "poly.8", "licon.1", "licon.2", "licon.4", "licon.5a", "licon.5c",
              "licon.8", "licon.8a", "licon.9", "licon.11a", "licon.14", "licon.15", "npc.1", "npc.2", "npc.4",
              "li.1", "li.3", "li.5", "li.6", "ct.1", "ct.2", "met1.1", "met1.2", "met1.4",
              "met1.5", "met1.6", "nsd.psd.5"],
    "router": ["iterations", "present_factor", "present_growth", "history_factor",
               "stall_iterations", "via_cost", "met1_cost", "poly_cost", "contact_cost",
               "placements", "cell_iterations"],
    "search": ["arrangements", "row_choices", "matches", "separation_arrangements"],
    "gaps": ["shared_uncontacted", "shared_contacted", "shared_step", "diffusion_break",
             "edge"],
}

TEXT_KEYS = {("template", "site"), ("devices", "lower"), ("devices", "narrow_lower"), ("devices", "narrow_upper"),
             ("devices", "upper")}
INTEGER_KEYS = {("router", "iterations"), ("router", "placements"), ("router", "stall_iterations"),
                ("router", "cell_iterations"), ("template", "rail_licons")}
INTEGER_KEYS |= {("search", key) for key in REQUIRED["search"]}


class RuleError(Exception):
    pass


def nm(value):
    """Micrometres to integer nanometres, the database unit of every layout here."""
    return int(round(value * 1000))


@dataclass
class Rules:
    path: Path
    table: dict

    def __getitem__(self, section):
        return self.table[section]

    def rule(self, name):
        return self.table["rules"][name]

    def rule_nm(self, name):
        return nm(self.table["rules"][name])

    def layer(self, name):
        return tuple(self.table["layers"][name])

    @property
    def grid_nm(self):
        return nm(self.table["grid"])


def _check_value(section, key, value):
    where = f"{section}.{key}"
    if (section, key) in TEXT_KEYS:
        if not isinstance(value, str) or not value:
            raise RuleError(f"{where}: expected a name, got {value!r}")
        return
    if section == "layers":
        if (not isinstance(value, list) or len(value) != 2
                or not all(isinstance(v, int) and v >= 0 for v in value)):
            raise RuleError(f"{where}: expected [layer, datatype], got {value!r}")
        return
    if (section, key) in INTEGER_KEYS:
        if not isinstance(value, int) or isinstance(value, bool) or value <= 0:
            raise RuleError(f"{where}: expected a positive whole number, got {value!r}")
        return
    values = value if isinstance(value, list) else [value]
    if not values or not all(isinstance(v, (int, float)) and not isinstance(v, bool)
                             and math.isfinite(v) for v in values):
        raise RuleError(f"{where}: expected a number, got {value!r}")


def _derived_gaps(table):
    r = table["rules"]
    t = table["template"]
    contacted_end = r["licon.11a"] + r["licon.1"] + r["licon.5a"]
    if contacted_end < r["poly.7"]:
        contacted_end = r["poly.7"]
    return {
        "shared_uncontacted": r["poly.1a"] + max(r["poly.7"], r["poly.2"]),
        "shared_contacted": r["poly.1a"] + 2 * r["licon.11a"] + r["licon.1"],
        "shared_step": r["poly.1a"] + max(r["poly.7"] + r["poly.4"],
                                          2 * r["licon.11a"] + r["licon.1"]),
        "diffusion_break": r["poly.1a"] + 2 * contacted_end + r["difftap.3"],
        "edge": t["diff_to_edge"] + contacted_end + r["poly.1a"] / 2,
    }


def _check_schedule(path, router):
    """PathFinder's schedule: a present cost that grows, costs that count, and one run
    that fits in the cell's count of iterations."""
    if router["present_growth"] <= 1:
        raise RuleError(f"{path}: router.present_growth = {router['present_growth']} must be "
                        f"over 1, or the present cost never rises")
    for key in ("present_factor", "history_factor"):
        if router[key] <= 0:
            raise RuleError(f"{path}: router.{key} = {router[key]} must be positive")
    if router["iterations"] > router["cell_iterations"]:
        raise RuleError(f"{path}: router.iterations = {router['iterations']} is over the "
                        f"cell's count, router.cell_iterations = {router['cell_iterations']}")


def load(path=DEFAULT_PATH):
    path = Path(path)
    try:
        table = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise RuleError(f"{path}: no such rule table")
    except tomllib.TOMLDecodeError as error:
        raise RuleError(f"{path}: {error}")

    if not isinstance(table.get("grid"), (int, float)) or table["grid"] <= 0:
        raise RuleError(f"{path}: grid: expected a positive number")
    for section, keys in REQUIRED.items():
        if not isinstance(table.get(section), dict):
            raise RuleError(f"{path}: section [{section}] is missing")
        for key in keys:
            if key not in table[section]:
                raise RuleError(f"{path}: {section}.{key} is missing")
            _check_value(section, key, table[section][key])

    _check_schedule(path, table["router"])

    grid = nm(table["grid"])
    for section in ("template", "devices", "rules", "gaps"):
        for key, value in table[section].items():
            if (section, key) in TEXT_KEYS | INTEGER_KEYS:
                continue
            for v in value if isinstance(value, list) else [value]:
                if section == "rules" and key in ("li.6", "met1.6"):
                    continue
                if abs(v * 1000 - nm(v)) > 1e-6 or nm(v) % grid:
                    raise RuleError(f"{path}: {section}.{key} = {v} is off the {table['grid']} um grid")

    devices = table["devices"]
    gap = [devices["lower_max_width"], 2 * devices["model_min_width"]]
    if [nm(v) for v in devices["unfoldable_lower"]] != [nm(v) for v in gap]:
        raise RuleError(f"{path}: devices.unfoldable_lower should be {gap}, the lower row's "
                        f"maximum and two model minima")

    for key, value in _derived_gaps(table).items():
        if nm(value) != nm(table["gaps"][key]):
            raise RuleError(f"{path}: gaps.{key} = {table['gaps'][key]} but the rules give {value:.3f}")

    return Rules(path, table)
