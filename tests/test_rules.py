import re

import pytest

from epsom.rules import DEFAULT_PATH, RuleError, load, nm


def edited_table(tmp_path, section, key, value=None):
    """A copy of the committed table with one key removed (value None) or rewritten."""
    lines, current, found = [], None, False
    for line in DEFAULT_PATH.read_text().splitlines():
        header = re.fullmatch(r"\[(\w+)\]", line.strip())
        if header:
            current = header.group(1)
        name = line.partition("=")[0].strip().strip('"')
        if current == section and "=" in line and not line.startswith("#") and name == key:
            found = True
            if value is None:
                continue
            line = f'"{key}" = {value}'
        lines.append(line)
    assert found, f"{section}.{key} is not in the committed table"
    path = tmp_path / "sky130_hd.toml"
    path.write_text("\n".join(lines) + "\n")
    return path


# COMMITTED TABLE

def test_committed_table_loads():
    rules = load()
    assert rules.path == DEFAULT_PATH
    assert rules["template"]["site"] == "unithd"
    assert rules.grid_nm == 5


def test_committed_table_keeps_its_own_relations():
    rules = load()
    t, d = rules["template"], rules["devices"]
    assert 2 * nm(t["diff_to_edge"]) == rules.rule_nm("difftap.3")
    assert [nm(v) for v in d["unfoldable_lower"]] == [nm(d["lower_max_width"]),
                                                      2 * nm(d["model_min_width"])]


def test_unchanged_copy_loads(tmp_path):
    path = tmp_path / "sky130_hd.toml"
    path.write_text(DEFAULT_PATH.read_text())
    assert load(path).table == load().table


# BROKEN TABLES

@pytest.mark.parametrize("section, key", [
    ("layers", "areaid_sc"), ("template", "height"), ("template", "nwell"), ("tracks", "li1_level_pitch"),
    ("tracks", "met1_y_pitch"), ("template", "rail_licons"),
    ("devices", "model_min_width"), ("rules", "licon.8"), ("rules", "poly.2"),
    ("router", "iterations"), ("router", "stall_iterations"), ("router", "cell_iterations"),
    ("router", "present_growth"), ("gaps", "shared_step"),
])
def test_missing_key_is_named(tmp_path, section, key):
    with pytest.raises(RuleError, match=re.escape(f"{section}.{key}")):
        load(edited_table(tmp_path, section, key))


def test_missing_grid_is_named(tmp_path):
    with pytest.raises(RuleError, match="grid"):
        load(edited_table(tmp_path, None, "grid"))


def test_garbled_toml_fails(tmp_path):
    path = tmp_path / "sky130_hd.toml"
    path.write_text(DEFAULT_PATH.read_text() + "\n[rules\n\"poly.2\" = \n")
    with pytest.raises(RuleError, match=re.escape(str(path))):
        load(path)


@pytest.mark.parametrize("section, key, value", [
    ("rules", "poly.2", '"0.21"'),
    ("template", "height", "true"),
    ("template", "nwell", '[1.305, "top"]'),
    ("gaps", "edge", '"wide"'),
    ("rules", "licon.8", "nan"),
])
def test_non_number_fails(tmp_path, section, key, value):
    with pytest.raises(RuleError, match=re.escape(f"{section}.{key}")):
        load(edited_table(tmp_path, section, key, value))


@pytest.mark.parametrize("steps", [1, -1], ids=["wider", "narrower"])
def test_gap_that_disagrees_with_its_derivation_fails(tmp_path, steps):
    rules = load()
    value = rules["gaps"]["shared_contacted"] + steps * rules["grid"]
    with pytest.raises(RuleError, match=re.escape("gaps.shared_contacted")):
        load(edited_table(tmp_path, "gaps", "shared_contacted", f"{value:.3f}"))


def test_rule_change_without_its_gap_fails(tmp_path):
    rules = load()
    wider = rules.rule("licon.11a") + rules["grid"]
    with pytest.raises(RuleError, match=re.escape("gaps.shared_contacted")):
        load(edited_table(tmp_path, "rules", "licon.11a", f"{wider:.3f}"))


def test_contacted_gap_takes_licon_11a_at_the_kit_gate_pitch(rules):
    assert rules["gaps"]["shared_contacted"] == pytest.approx(0.42)


@pytest.mark.parametrize("section, key, value", [
    ("rules", "licon.8", "0.052"),
    ("rules", "licon.8", "0.0502"),
    ("template", "nwell", "[1.305, 2.912]"),
    ("gaps", "edge", "0.477"),
])
def test_value_off_the_grid_fails(tmp_path, section, key, value):
    with pytest.raises(RuleError, match=re.escape(f"{section}.{key}") + ".*grid"):
        load(edited_table(tmp_path, section, key, value))


def test_unfoldable_range_that_disagrees_fails(tmp_path):
    with pytest.raises(RuleError, match=re.escape("devices.unfoldable_lower")):
        load(edited_table(tmp_path, "devices", "unfoldable_lower", "[0.65, 0.80]"))


def test_missing_file_fails(tmp_path):
    with pytest.raises(RuleError, match="nokit"):
        load(tmp_path / "nokit.toml")


@pytest.mark.parametrize("section, key", [("template", "rail_licons"),
                                          ("router", "stall_iterations"),
                                          ("router", "cell_iterations")])
@pytest.mark.parametrize("value", ["0", "1.5", "true", "-1"])
def test_counts_must_be_positive_whole_numbers(tmp_path, section, key, value):
    with pytest.raises(RuleError, match=re.escape(f"{section}.{key}")):
        load(edited_table(tmp_path, section, key, value))


# PATHFINDER SCHEDULE

@pytest.mark.parametrize("key, value, message", [
    ("present_growth", "1.0", "never rises"),
    ("present_growth", "0.9", "never rises"),
    ("present_factor", "0.0", "must be positive"),
    ("history_factor", "-0.1", "must be positive"),
])
def test_schedule_past_its_limit_fails(tmp_path, key, value, message):
    with pytest.raises(RuleError, match=re.escape(f"router.{key}") + ".*" + message):
        load(edited_table(tmp_path, "router", key, value))


def test_schedule_just_inside_its_limits_loads(tmp_path):
    path = edited_table(tmp_path, "router", "present_growth", "1.01")
    assert load(path)["router"]["present_growth"] == 1.01


def test_run_over_the_cell_count_fails(tmp_path):
    count = load()["router"]["cell_iterations"]
    with pytest.raises(RuleError, match="router.iterations.*cell_iterations"):
        load(edited_table(tmp_path, "router", "iterations", str(count + 1)))
    assert load(edited_table(tmp_path, "router", "iterations", str(count)))
