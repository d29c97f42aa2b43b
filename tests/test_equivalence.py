# ------------------------------------------------------------------
# test_equivalence.py   functions, arcs and conditions against Liberty
# ------------------------------------------------------------------

import copy
import os
import re
import subprocess
import sys
from itertools import product
from types import SimpleNamespace

import pytest

from conftest import CORNER_FILE, KIT_MODELS, LIBRARY, REPOSITORY, source_copy
from pesad import equivalence
from pesad.equivalence import EquivalenceError, Expression, kit_condition
from pesad.plan import ConfigError, load_config, pdk_root, read_corners

CASES = REPOSITORY / "tests" / "cases" / "equivalence"
CELLS = CASES / "cells.lib"
A21OI = f"{LIBRARY}__a21oi_1"
XNOR2 = f"{LIBRARY}__xnor2_1"


def table(function, inputs):
    return [int(bool(function(*bits))) for bits in product((0, 1), repeat=len(inputs))]


def variant(tmp_path, old, new, count=1):
    text = CELLS.read_text()
    assert text.count(old) == count, old
    path = tmp_path / "variant.lib"
    path.write_text(text.replace(old, new))
    return path


def items(differences):
    return sorted(difference.item for difference in differences)


@pytest.fixture(scope="module")
def logic(load_logic):
    return {A21OI: load_logic("extracted", "a21oi_1"), XNOR2: load_logic("extracted", "xnor2_1")}


def compared(path, logic, name=A21OI):
    kit = equivalence.read_kit(path, [name])
    return equivalence.compare(logic[name], kit[name])


# ------------------------------------------------------------------
# Expressions
# ------------------------------------------------------------------

@pytest.mark.parametrize("text, function", [
    ("A|B&C",      lambda a, b, c: a or (b and c)),
    ("A^B&C",      lambda a, b, c: (a ^ b) and c),
    ("A&B^C",      lambda a, b, c: a and (b ^ c)),
    ("A B|C",      lambda a, b, c: (a and b) or c),
    ("A+B*C",      lambda a, b, c: a or (b and c)),
    ("!A&B",       lambda a, b, c: (not a) and b),
    ("(A|B)'",     lambda a, b, c: not (a or b)),
    ("A'B'",       lambda a, b, c: (not a) and (not b)),
    ("!(A^B)|0",   lambda a, b, c: a == b),
    ("1",          lambda a, b, c: 1),
])
def test_expression_precedence(text, function):
    inputs = ["A", "B", "C"]
    assert Expression(text, inputs, "case").table(inputs) == table(function, inputs)


def test_xor_binds_before_and():
    inputs = ["A", "B", "C"]
    vector = {"A": 1, "B": 0, "C": 0}
    assert Expression("A^B&C", inputs, "case").value(vector) == 0
    assert Expression("A^(B&C)", inputs, "case").value(vector) == 1


@pytest.mark.parametrize("text, message", [
    ("A&",     "ends too early"),
    ("(A|B",   "missing ')'"),
    ("A|B)",   "unexpected ')'"),
    ("A#B",    "unexpected '#'"),
    ("",       "empty expression"),
    ("A&D",    "'D' is not an input pin"),
    ("A|&B",   "unexpected '&'"),
])
def test_garbled_expression_fails(text, message):
    with pytest.raises(EquivalenceError, match="case") as error:
        Expression(text, ["A", "B", "C"], "case")
    assert message in str(error.value)


# ------------------------------------------------------------------
# Derived conditions
# ------------------------------------------------------------------

def test_boolean_difference_split_by_sense():
    inputs = ["A1", "A2", "B1"]
    function = Expression("(!A1&!B1) | (!A2&!B1)", inputs, "a21oi")
    negative = kit_condition(function, None, "B1", "negative_unate", inputs)
    positive = kit_condition(function, None, "B1", "positive_unate", inputs)
    assert negative == table(lambda a1, a2, b1: not (a1 and a2), inputs)
    assert positive == [0] * 8


def test_xnor_senses_follow_other_input():
    inputs = ["A", "B"]
    function = Expression("(!A&!B) | (A&B)", inputs, "xnor")
    assert kit_condition(function, None, "A", "positive_unate", inputs) == [0, 1, 0, 1]
    assert kit_condition(function, None, "A", "negative_unate", inputs) == [1, 0, 1, 0]
    assert kit_condition(function, None, "A", "non_unate", inputs) == [1, 1, 1, 1]


def test_when_is_anded():
    inputs = ["A1", "A2", "B1"]
    function = Expression("(!A1&!B1) | (!A2&!B1)", inputs, "a21oi")
    when = Expression("!A1", inputs, "when")
    assert (kit_condition(function, when, "B1", "negative_unate", inputs)
            == table(lambda a1, a2, b1: not a1, inputs))


# ------------------------------------------------------------------
# Reading the kit's Liberty
# ------------------------------------------------------------------

def test_reads_only_named_cells():
    kit = equivalence.read_kit(CELLS, [XNOR2])
    assert list(kit) == [XNOR2]
    cell = kit[XNOR2]
    assert cell.inputs == ["A", "B"] and cell.outputs == ["Y"]
    assert [(group.pin, group.sense, group.kind) for group in cell.groups] == [
        ("A", "positive_unate", "combinational"), ("A", "negative_unate", "combinational"),
        ("B", "positive_unate", "combinational"), ("B", "negative_unate", "combinational")]
    assert all(group.when is None for group in cell.groups)


def test_missing_file_fails(tmp_path):
    with pytest.raises(EquivalenceError, match="nokit.lib: kit Liberty not readable"):
        equivalence.read_kit(tmp_path / "nokit.lib", [A21OI])


def test_missing_cell_fails():
    with pytest.raises(EquivalenceError, match=f"cells.lib: cell {LIBRARY}__nand2_1 not found"):
        equivalence.read_kit(CELLS, [A21OI, f"{LIBRARY}__nand2_1"])


def test_cell_defined_twice_fails(tmp_path):
    path = tmp_path / "twice.lib"
    text = CELLS.read_text()
    start = text.index(f'    cell ("{XNOR2}")')
    path.write_text(text[:start] + text[start:text.rindex("}")] + text[start:])
    with pytest.raises(EquivalenceError, match="defined 2 times"):
        equivalence.read_kit(path, [XNOR2])


def test_unclosed_cell_fails(tmp_path):
    path = tmp_path / "cut.lib"
    path.write_text(CELLS.read_text()[:CELLS.read_text().index('pin ("B")')])
    with pytest.raises(EquivalenceError, match=r"cut.lib:\d+: cell .*xnor2_1 has no closing"):
        equivalence.read_kit(path, [XNOR2])


def test_braces_in_strings_and_comments_are_skipped(tmp_path):
    path = variant(tmp_path, 'pin ("A") {\n            direction : "input";',
                   'pin ("A") {\n            /* } */ comment : "}";\n'
                   '            direction : "input";')
    assert equivalence.read_kit(path, [XNOR2])[XNOR2].inputs == ["A", "B"]


def test_unparsable_group_names_file_and_line(tmp_path):
    path = variant(tmp_path, 'function : "(!A&!B) | (A&B)";', 'function : : "(!A&!B) | (A&B)";')
    with pytest.raises(EquivalenceError, match=r"variant.lib:\d+: .*xnor2_1: Liberty not parsed"):
        equivalence.read_kit(path, [XNOR2])


def test_garbled_kit_function_fails(tmp_path, logic):
    path = variant(tmp_path, '"(!A1&!B1) | (!A2&!B1)"', '"(!A1&!B1) | (!A2&"')
    with pytest.raises(EquivalenceError, match=r"variant.lib:\d+: .*a21oi_1: pin Y: .*ends too"):
        compared(path, logic)


@pytest.mark.parametrize("old, new, message", [
    ('related_pin : "B";\n                timing_sense : "negative_unate";',
     'related_pin : "B";', "timing_sense None"),
    ('related_pin : "B";\n                timing_sense : "negative_unate";',
     'related_pin : "C";\n                timing_sense : "negative_unate";',
     "related_pin C is not an input"),
    ('pin ("B") {', 'pin ("A") {', "pin A defined twice"),
    ('pin ("B") {', 'pin ("B", "C") {', "pin group with 2 names"),
    ('pin ("B") {\n            direction : "input";',
     'pin ("B") {\n            direction : "inout";', "pin B has direction 'inout'"),
])
def test_bad_kit_pin_or_group_fails(tmp_path, old, new, message):
    path = variant(tmp_path, old, new)
    with pytest.raises(EquivalenceError, match=rf"variant.lib:\d+: .*xnor2_1.*{re.escape(message)}"):
        equivalence.read_kit(path, [XNOR2])


# ------------------------------------------------------------------
# Comparison with pesad's analysis
# ------------------------------------------------------------------

@pytest.mark.parametrize("name", [A21OI, XNOR2])
def test_equal_cells_have_no_difference(name, logic):
    differences, summary = compared(CELLS, logic, name)
    assert differences == []
    assert (summary.functions, summary.conditions) == ("equal", "equal")
    assert summary.groups == summary.kit == len(logic[name].groups)


def test_function_one_minterm_apart(tmp_path, logic):
    path = variant(tmp_path, '"(!A1&!B1) | (!A2&!B1)"', '"(!A1&!B1) | (!A2&!B1) | (A1&A2&B1)"')
    differences, summary = compared(path, logic)
    found = [difference for difference in differences if difference.item == "function:Y"]
    assert len(found) == 2
    for difference in found:
        assert "A1=1 A2=1 B1=1 (pesad 0, kit 1)" in difference.detail
        assert "more" not in difference.detail and difference.detail.count("(pesad") == 1
    assert summary.functions == "differ"


def test_wrong_sense_is_extra_and_missing(tmp_path, logic):
    path = variant(tmp_path, 'related_pin : "B1";\n                timing_sense : "negative_unate";',
                   'related_pin : "B1";\n                timing_sense : "positive_unate";')
    differences, summary = compared(path, logic)
    assert items(differences) == ["extra:B1/Y/negative_unate", "missing:B1/Y/positive_unate"]
    assert summary.extra == ["B1/Y/negative_unate"]
    assert summary.missing == ["B1/Y/positive_unate"]


def test_group_only_in_pesad(tmp_path, logic):
    path = variant(tmp_path, 'related_pin : "B";\n                timing_sense : "negative_unate";',
                   'related_pin : "B";\n                timing_sense : "positive_unate";')
    differences, _ = compared(path, logic, XNOR2)
    assert items(differences) == ["extra:B/Y/negative_unate"]


def test_group_only_in_kit(tmp_path, logic):
    reduced = copy.copy(logic[XNOR2])
    reduced.groups = [group for group in reduced.groups
                      if (group.pin, group.sense) != ("A", "positive_unate")]
    kit = equivalence.read_kit(CELLS, [XNOR2])[XNOR2]
    differences, _ = equivalence.compare(reduced, kit)
    assert items(differences) == ["missing:A/Y/positive_unate"]


def test_kit_when_narrows_condition(tmp_path, logic):
    path = variant(tmp_path, 'related_pin : "B1";\n                timing_sense : "negative_unate";',
                   'related_pin : "B1";\n                timing_sense : "negative_unate";\n'
                   '                when : "!A1";')
    differences, summary = compared(path, logic)
    assert set(items(differences)) == {"condition:B1/Y/negative_unate"}
    assert len(differences) == 3
    assert all("A1=1 A2=0 B1=0 (pesad 1, kit 0)" in difference.detail
               for difference in differences)
    assert summary.conditions == "differ"


def test_kit_when_that_allows_everything(tmp_path, logic):
    path = variant(tmp_path, 'related_pin : "B1";\n                timing_sense : "negative_unate";',
                   'related_pin : "B1";\n                timing_sense : "negative_unate";\n'
                   '                when : "A1|!A1";')
    assert compared(path, logic)[0] == []


def test_pesad_condition_text_apart(logic):
    changed = copy.deepcopy(logic[A21OI])
    group = next(group for group in changed.groups if group.pin == "B1")
    group.condition = "(!A1)"
    kit = equivalence.read_kit(CELLS, [A21OI])[A21OI]
    differences, _ = equivalence.compare(changed, kit)
    assert [difference.detail.split(" at ")[0] for difference in differences] == [
        "pesad condition '(!A1)'"]


def test_pesad_side_states_apart(logic):
    changed = copy.deepcopy(logic[A21OI])
    group = next(group for group in changed.groups if group.pin == "B1")
    group.states = group.states[1:]
    kit = equivalence.read_kit(CELLS, [A21OI])[A21OI]
    differences, _ = equivalence.compare(changed, kit)
    assert [difference.detail.split(" at ")[0] for difference in differences] == [
        "pesad side states"]


def test_renamed_pin_is_not_compared_further(tmp_path, logic):
    text = CELLS.read_text()
    start = text.index(f'cell ("{XNOR2}")')
    path = tmp_path / "renamed.lib"
    path.write_text(text[:start] + text[start:].replace('"B"', '"C"').replace("B)", "C)"))
    differences, summary = compared(path, logic, XNOR2)
    assert items(differences) == ["pins"]
    assert summary.functions == "not compared"


def test_timing_type_other_than_combinational(tmp_path, logic):
    path = variant(tmp_path, 'related_pin : "A1";\n                timing_sense : "negative_unate";\n'
                   '                timing_type : "combinational";',
                   'related_pin : "A1";\n                timing_sense : "negative_unate";\n'
                   '                timing_type : "three_state_enable";')
    differences, _ = compared(path, logic)
    assert items(differences) == ["type:A1/Y/negative_unate"]


# ------------------------------------------------------------------
# Accepted differences
# ------------------------------------------------------------------

def config_for(kit_files, accepted, netlist, named=(A21OI, XNOR2), run=(A21OI,)):
    # the device models are checked at tt, as a run of that corner checks them
    return SimpleNamespace(
        netlist=netlist, supplies=dict(power="VPWR", ground="VGND", nwell="VPB", pwell="VNB"),
        netlists="build/extracted/{cell}.spice", cells=list(run),
        models=pdk_root() / KIT_MODELS, corners=[read_corners(CORNER_FILE)["tt_025C_1v80"]],
        lef=pdk_root() / "sky130A" / "libs.ref" / LIBRARY / "lef" / f"{LIBRARY}.lef", sizings={},
        path=REPOSITORY / "pesad.toml",
        equivalence={"cells": list(named), "kit_files": kit_files, "accepted": accepted})


@pytest.fixture
def netlist(extracted_netlist):
    return lambda name: extracted_netlist(name.removeprefix(f"{LIBRARY}__"))


@pytest.fixture
def sense_swapped(tmp_path):
    return variant(tmp_path, 'related_pin : "B1";\n                timing_sense : "negative_unate";',
                   'related_pin : "B1";\n                timing_sense : "positive_unate";')


def test_unlisted_difference_fails(sense_swapped, netlist):
    config = config_for([CELLS, sense_swapped], [], netlist)
    outcome = equivalence.check(config)
    assert not outcome.passed
    assert [(difference.kit, difference.item) for difference in outcome.unlisted] == [
        ("variant.lib", "extra:B1/Y/negative_unate"), ("variant.lib", "missing:B1/Y/positive_unate")]


def test_listed_differences_pass(sense_swapped, netlist):
    accepted = [{"cell": A21OI, "item": "extra:B1/Y/negative_unate", "reason": "case"},
                {"cell": A21OI, "item": "missing:B1/Y/positive_unate", "reason": "case"}]
    config = config_for([sense_swapped], accepted, netlist)
    outcome = equivalence.check(config)
    assert outcome.passed and len(outcome.accepted) == 2
    text = equivalence.report_text(outcome, config, "pesad check")
    assert "accepted in the run configuration" in text and "| case |" in text


def test_stale_accepted_entry_fails(netlist):
    accepted = [{"cell": XNOR2, "item": "extra:A/Y/positive_unate", "reason": "case"}]
    config = config_for([CELLS], accepted, netlist)
    outcome = equivalence.check(config)
    assert not outcome.passed and outcome.unlisted == []
    assert outcome.stale == accepted
    assert "match no difference" in equivalence.report_text(outcome, config, "pesad check")


# ------------------------------------------------------------------
# Several kit files
# ------------------------------------------------------------------

def summary(kit, extra, missing, functions="equal", conditions="equal"):
    return equivalence.Summary(A21OI, ["A1", "A2", "B1"], ["Y"], 3, kit, extra, missing,
                               functions, conditions)


@pytest.mark.parametrize("reverse", [False, True], ids=["first-second", "second-first"])
def test_merge_keeps_every_file(reverse):
    files = [summary(3, ["B1/Y/negative_unate"], [], conditions="differ"),
             summary(4, ["A1/Y/negative_unate"], ["B1/Y/positive_unate"], functions="differ")]
    merged = {}
    for each in reversed(files) if reverse else files:
        equivalence.merge(merged, each)
    (only,) = merged.values()
    assert only.kit == 4
    assert sorted(only.extra) == ["A1/Y/negative_unate", "B1/Y/negative_unate"]
    assert only.missing == ["B1/Y/positive_unate"]
    assert (only.functions, only.conditions) == ("differ", "differ")


@pytest.mark.parametrize("reverse", [False, True], ids=["first-second", "second-first"])
def test_merge_verdict_does_not_hang_on_order(reverse):
    files = [summary(3, [], [], functions="not compared", conditions="not compared"),
             summary(3, [], [], functions="differ")]
    merged = {}
    for each in reversed(files) if reverse else files:
        equivalence.merge(merged, each)
    assert (merged[A21OI].functions, merged[A21OI].conditions) == ("differ", "not compared")


@pytest.mark.parametrize("reverse", [False, True], ids=["kit-variant", "variant-kit"])
def test_difference_in_either_kit_file_shows(sense_swapped, netlist, reverse):
    files = [sense_swapped, CELLS] if reverse else [CELLS, sense_swapped]
    config = config_for(files, [], netlist)
    outcome = equivalence.check(config)
    assert [(difference.kit, difference.item) for difference in outcome.unlisted] == [
        ("variant.lib", "extra:B1/Y/negative_unate"), ("variant.lib", "missing:B1/Y/positive_unate")]
    merged = {summary.cell: summary for summary in outcome.summaries}[A21OI]
    assert merged.extra == ["B1/Y/negative_unate"]
    assert merged.missing == ["B1/Y/positive_unate"]
    assert merged.kit == 3
    text = equivalence.report_text(outcome, config, "pesad check")
    assert ("| a21oi_1 | A1 A2 B1 | Y | 3 | 3 | B1/Y/negative_unate | B1/Y/positive_unate "
            "| equal | equal |") in text


# ------------------------------------------------------------------
# Cells checked
# ------------------------------------------------------------------

def test_run_cells_beyond_equivalence_table_are_checked(sense_swapped, netlist):
    config = config_for([sense_swapped], [], netlist, named=[XNOR2], run=[XNOR2, A21OI])
    outcome = equivalence.check(config)
    assert [summary.cell for summary in outcome.summaries] == [XNOR2, A21OI]
    assert outcome.sources == {XNOR2: "[equivalence]", A21OI: "[run]"}
    assert not outcome.passed
    assert {difference.cell for difference in outcome.unlisted} == {A21OI}
    text = equivalence.report_text(outcome, config, "pesad check")
    assert ("The check compared 1 of `[equivalence] cells` (xnor2_1) and 1 more of "
            "`[run] cells` (a21oi_1).") in text


def test_run_cell_missing_from_kit_fails(netlist):
    config = config_for([CELLS], [], netlist, named=[XNOR2], run=[f"{LIBRARY}__nor2_1"])
    with pytest.raises(EquivalenceError, match=f"cells.lib: cell {LIBRARY}__nor2_1 not found"):
        equivalence.check(config)


def test_cells_named_on_command_line_alone(netlist):
    config = config_for([CELLS], [], netlist, named=[XNOR2], run=[XNOR2, A21OI])
    outcome = equivalence.check(config, [A21OI])
    assert outcome.sources == {A21OI: "--cell"} and outcome.passed
    text = equivalence.report_text(outcome, config, "pesad check")
    assert "The check compared 1 cell named with `--cell` (a21oi_1)." in text


def test_table_holding_every_run_cell(netlist):
    config = config_for([CELLS], [], netlist, named=[A21OI, XNOR2], run=[XNOR2])
    outcome = equivalence.check(config)
    assert outcome.sources == {A21OI: "[equivalence]", XNOR2: "[equivalence]"}
    text = equivalence.report_text(outcome, config, "pesad check")
    assert ("The check compared 2 of `[equivalence] cells` (a21oi_1, xnor2_1), which hold "
            "every cell of `[run] cells`.") in text


# ------------------------------------------------------------------
# Configuration and command
# ------------------------------------------------------------------

def test_config_reads_equivalence_table(write_config):
    path = write_config(["inv_1"])
    path.write_text(path.read_text() + '[equivalence]\nkit_corners = ["ss_100C_1v60"]\n')
    settings = load_config(path).equivalence
    assert settings["cells"] == [f"{LIBRARY}__inv_1"]
    assert [file.name for file in settings["kit_files"]] == [f"{LIBRARY}__ss_100C_1v60.lib"]
    assert settings["accepted"] == []


@pytest.mark.parametrize("text, message", [
    ("[equivalence]\nkit_corner = []\n",                   "unknown \\[equivalence\\] keys"),
    ("[equivalence]\ncells = []\n",                        "cells is \\[\\], not a list"),
    ('[equivalence]\naccepted = [{cell = "x", item = "pins"}]\n', "accepted entry 1 needs"),
    ('[equivalence]\naccepted = [{cell = "x", item = "pins", reason = " "}]\n',
     "accepted entry 1 needs"),
    ("[equivalance]\n",                                    "unknown tables \\['equivalance'\\]"),
])
def test_config_refuses_bad_equivalence_table(write_config, text, message):
    path = write_config(["inv_1"])
    path.write_text(path.read_text() + text)
    with pytest.raises(ConfigError, match=message):
        load_config(path)


def run_check(config, report, *extra):
    return subprocess.run([sys.executable, "-m", "pesad.cli", "check", "--config", str(config),
                            "--report", str(report), *extra], cwd=REPOSITORY,
                           capture_output=True, text=True)


def test_nine_cells_against_kit(tmp_path):
    report = tmp_path / "equivalence.md"
    run = run_check(CASES / "nine_cells.toml", report)
    assert run.returncode == 0, run.stderr
    text = report.read_text()
    assert "The kit writes no `when` on any of these 90 timing groups" in text
    assert text.count(" | equal | equal |") == 9
    assert "No difference was found, and none is accepted." in text


def test_tests_ignore_the_working_config(tmp_path):
    # a user's pesad.toml that names a cell not yet extracted, as README section 1 allows
    clone = source_copy(tmp_path)
    (clone / "pesad.toml").write_text('[run]\ncells = ["sky130_fd_sc_hd__o22ai_1"]\n')

    environment = dict(os.environ, PYTHONPATH=str(clone))
    run = subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider",
                          "tests/test_equivalence.py::test_nine_cells_against_kit",
                          "tests/test_equivalence_fault.py"],
                         cwd=clone, capture_output=True, text=True, env=environment, timeout=1200)
    assert run.returncode == 0, run.stdout + run.stderr
    assert "2 passed" in run.stdout


def test_missing_kit_corner_writes_nothing(write_config, tmp_path):
    path = write_config(["inv_1"])
    path.write_text(path.read_text() + '[equivalence]\nkit_corners = ["tt_999C_9v99"]\n')
    report = tmp_path / "equivalence.md"
    run = run_check(path, report)
    assert run.returncode == 2
    assert "sky130_fd_sc_hd__tt_999C_9v99.lib: kit Liberty not readable" in run.stderr
    assert not report.exists()


def test_check_covers_run_cells(write_config, extracted_netlist, tmp_path):
    extracted_netlist("nor2_1")
    path = write_config(["inv_1", "nor2_1"])
    path.write_text(path.read_text() + f'[equivalence]\ncells = ["{LIBRARY}__inv_1"]\n')
    report = tmp_path / "equivalence.md"
    run = run_check(path, report)
    assert run.returncode == 0, run.stderr
    assert run.stdout.startswith("pesad: checked 1 of [equivalence] cells (inv_1) and 1 more "
                                 "of [run] cells (nor2_1) against ")
    text = report.read_text()
    assert "| inv_1 | A | Y | 1 | 1 | none | none | equal | equal |" in text
    assert "| nor2_1 | A B | Y | 2 | 2 | none | none | equal | equal |" in text
