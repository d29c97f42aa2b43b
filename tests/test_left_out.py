# ------------------------------------------------------------------
# test_left_out.py   arc edges left out of one corner's Liberty
# ------------------------------------------------------------------

import re
import tomllib

import pytest

from conftest import LIBRARY, REPOSITORY
from pesad import characterise, pending, plan
from pesad.liberty import library_text
from test_liberty import TABLE, TT, XNOR, fake_xnor, read_with_opensta

NOR = f"{LIBRARY}__nor2_1"
INV = f"{LIBRARY}__inv_1"
COLD = "ff_n55C_1v95"
GRID = "[grid]\npoints = 4\n"

ENTRY = {"corner": COLD, "cell": NOR, "pin": "A", "output": "Y", "edge": "fall"}


def entry_text(**changes):
    item = {**ENTRY, **changes}
    return "[[left_out]]\n" + "".join(f'{key} = "{value}"\n' for key, value in item.items()
                                      if value is not None)


@pytest.fixture
def nor_config(write_config, extracted_netlist):
    extracted_netlist("inv_1")
    extracted_netlist("nor2_1")

    def write(extra):
        return write_config(["inv_1", "nor2_1"], corners=("tt_025C_1v80", COLD),
                            grid=GRID + "\n" + extra)
    return write


# ------------------------------------------------------------------
# Configuration
# ------------------------------------------------------------------

def test_entry_read(nor_config):
    config = plan.load_config(nor_config(entry_text()))
    assert config.left_out == [plan.LeftOut(COLD, NOR, "A", "Y", "fall")]
    assert config.left_out_of(COLD, NOR) == [("A", "Y", "fall")]
    assert config.left_out_of("tt_025C_1v80", NOR) == []
    assert config.left_out_of(COLD, INV) == []


@pytest.mark.parametrize("changes, message", [
    (dict(corner="nokit_corner"), "corner 'nokit_corner' is not in the corner file"),
    (dict(cell=f"{LIBRARY}__nand2_1"), "is not among the \\[run\\] cells"),
    (dict(edge="both"), "edge 'both' is neither rise nor fall"),
    (dict(pin=None), "missing pin"),
    (dict(output=""), "every key takes a name"),
])
def test_bad_entry_names_it(nor_config, changes, message):
    with pytest.raises(plan.ConfigError, match=f"entry 1: .*{message}|entry 1: {message}"):
        plan.load_config(nor_config(entry_text(**changes)))


def test_unknown_key_and_repeat_fail(nor_config):
    with pytest.raises(plan.ConfigError, match="unknown keys \\['sense'\\]"):
        plan.load_config(nor_config(entry_text() + 'sense = "negative_unate"\n'))
    with pytest.raises(plan.ConfigError, match="entry 2 repeats an earlier entry"):
        plan.load_config(nor_config(entry_text() + entry_text()))


def test_arc_the_cell_lacks_fails_before_simulation(nor_config, standin):
    config = plan.load_config(nor_config(entry_text(pin="C")))
    with pytest.raises(plan.ConfigError, match=f"{NOR} has no arc from C to Y"):
        characterise.run(config, 1, use_cache=False)
    assert standin.runs == []


# ------------------------------------------------------------------
# Liberty
# ------------------------------------------------------------------

def group_tables(text, cell):
    """(related pin, sense, table names) of every timing group of one cell."""
    body = text.split(f'cell ("{cell}")')[1].split("\n    cell (")[0]
    found = []
    for part in body.split("timing () {")[1:]:
        group = part.split("internal_power")[0]
        pin = re.search(r'related_pin : "(\w+)"', group).group(1)
        sense = re.search(r'timing_sense : "(\w+)"', group).group(1)
        found.append((pin, sense, [name for name, *_ in TABLE.findall(group)]))
    return found


ALL = ["cell_rise", "rise_transition", "cell_fall", "fall_transition"]


def test_liberty_leaves_out_one_edge_of_one_pin(tmp_path, tool):
    cell = fake_xnor()
    cell["left_out"] = [("A", "Y", "fall")]
    text = library_text(TT, [cell], 3, 1.5e-9, "0.1.0")
    assert group_tables(text, XNOR) == [
        ("A", "negative_unate", ["cell_rise", "rise_transition"]),
        ("A", "positive_unate", ["cell_rise", "rise_transition"]),
        ("B", "negative_unate", ALL),
        ("B", "positive_unate", ALL)]
    assert text.count("left out at this corner after a miss") == 2

    # the other edge of the other pin, and the kept tables keep their values
    cell["left_out"] = [("B", "Y", "rise")]
    other = library_text(TT, [cell], 3, 1.5e-9, "0.1.0")
    assert [tables for pin, _, tables in group_tables(other, XNOR) if pin == "B"] == [
        ["cell_fall", "fall_transition"]] * 2
    full = library_text(TT, [fake_xnor()], 3, 1.5e-9, "0.1.0")
    kept = [table for table in TABLE.findall(other) if table[0] in ("cell_fall",)]
    assert all(table in TABLE.findall(full) for table in kept)

    # OpenSTA reads a group with one edge as it reads a whole one
    code, log = read_with_opensta(tool, tmp_path, text, [XNOR])
    assert code == 0 and "Warning" not in log and "Error" not in log, log


def test_characterise_leaves_out_at_its_corner_only(nor_config, standin, capsys):
    config = plan.load_config(nor_config(entry_text()))
    written, failures = characterise.run(config, 1, use_cache=False)
    assert failures == []
    build = config.build / "lib"
    cold = (build / COLD / f"pesad_{COLD}.lib").read_text()
    typical = (build / "tt_025C_1v80" / "pesad_tt_025C_1v80.lib").read_text()
    assert [t for p, _, t in group_tables(cold, NOR) if p == "A"] == [["cell_rise",
                                                                      "rise_transition"]]
    assert [t for p, _, t in group_tables(cold, NOR) if p == "B"] == [ALL]
    assert all(t == ALL for _, _, t in group_tables(typical, NOR))
    assert f"pesad: {COLD}: {NOR} A to Y fall left out of the Liberty" in capsys.readouterr().err


# ------------------------------------------------------------------
# Committed run and pending list
# ------------------------------------------------------------------

def test_committed_entries_stand_on_the_pending_list():
    data = tomllib.loads((REPOSITORY / "pesad.toml").read_text())
    entries = {f"left_out:{item['corner']}/{item['cell']}/{item['pin']}-{item['output']}/"
               f"{item['edge']}" for item in data.get("left_out", [])}
    rows = {key: reason for _, key, reason in
            pending.read_rows(REPOSITORY / "signoff" / "pending") if key.startswith("left_out:")}
    assert set(rows) == entries
    for key, reason in rows.items():
        assert re.search(r"[+-]\d+\.\d %", reason), f"{key} gives no measured error"
