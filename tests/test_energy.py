# ------------------------------------------------------------------
# test_energy.py   output energy shared between switching outputs
# ------------------------------------------------------------------

import re
import subprocess
from string import Template
from types import SimpleNamespace

import numpy
import pytest

from conftest import CORNER_FILE, LIBRARY, REPOSITORY, TEST_CACHE
from pesad import characterise, liberty, plan, spice
from pesad.plan import SIDE_LOAD, Corner, Grid
from pesad.tables import (Probe, TableError, edge_shares, empty, leakage_state, mean_energy,
                          read_main, switching)

TT   = Corner("tt_025C_1v80", "tt", 1.80, 25.0)
VDD2 = 1.8 ** 2
FF   = 1e-15
FJ   = 1e-15

FA    = f"{LIBRARY}__fa_1"
CASES = REPOSITORY / "tests" / "cases" / "energy"


def arc_state(logic, output, pin, side):
    """pesad's own arc state of one output, related pin and side state."""
    (state,) = [s for s in logic.states if s.output == output and s.pin == pin and s.side == side]
    return state


# ------------------------------------------------------------------
# Switching outputs from the function
# ------------------------------------------------------------------

@pytest.mark.parametrize("side, rising, moves", [
    ({"B": 0, "CIN": 0}, True,  {"SUM": "rise"}),
    ({"B": 0, "CIN": 0}, False, {"SUM": "fall"}),
    ({"B": 0, "CIN": 1}, True,  {"COUT": "rise", "SUM": "fall"}),
    ({"B": 1, "CIN": 0}, False, {"COUT": "fall", "SUM": "rise"}),
    ({"B": 1, "CIN": 1}, True,  {"SUM": "rise"}),
])
def test_fa_1_switching_outputs(load_logic, side, rising, moves):
    logic = load_logic("extracted", "fa_1")
    assert switching(logic, arc_state(logic, "SUM", "A", side), rising) == moves


@pytest.mark.parametrize("side", [{"B": 0}, {"B": 0, "CIN": 1, "A": 0}, {"B": 0, "C": 1}])
def test_garbled_state_fails(load_logic, side):
    logic = load_logic("extracted", "fa_1")
    state = SimpleNamespace(pin="A", output="SUM", sense="positive_unate", side=side)
    with pytest.raises(TableError, match="every input"):
        switching(logic, state, True)


# ------------------------------------------------------------------
# Sharing by hand
# ------------------------------------------------------------------

# energy less leakage, switching outputs, loads, and the share worked by hand
SHARES = {
    "one rising":            (50 * FJ, {"SUM": "rise"}, {"SUM": 10 * FF, "COUT": 5 * FF},
                              50 - 10 * VDD2),
    "one falling":           (12 * FJ, {"SUM": "fall"}, {"SUM": 10 * FF, "COUT": 5 * FF},
                              12),
    "unmeasured one rising": (40 * FJ, {"SUM": "fall", "COUT": "rise"},
                              {"SUM": 10 * FF, "COUT": 5 * FF}, (40 - 5 * VDD2) / 2),
    "measured one rising":   (80 * FJ, {"SUM": "rise", "COUT": "fall"},
                              {"SUM": 20 * FF, "COUT": 5 * FF}, (80 - 20 * VDD2) / 2),
    "both rising":           (70 * FJ, {"X": "rise", "Y": "rise"}, {"X": 10 * FF, "Y": 5 * FF},
                              (70 - 15 * VDD2) / 2),
}


@pytest.mark.parametrize("case", SHARES)
def test_share_by_hand(case):
    energy, moves, loads, share = SHARES[case]
    shares = edge_shares(energy, 1.8, moves, loads)
    assert set(shares) == set(moves)
    for value in shares.values():
        assert value == pytest.approx(share * FJ, rel=1e-12, abs=0)

    # the outputs' tables add up to the cell's energy for the edge
    rising = sum(loads[output] for output, edge in moves.items() if edge == "rise")
    assert sum(shares.values()) == pytest.approx(energy - rising * VDD2, rel=1e-12, abs=0)


def test_rising_output_without_load_fails():
    with pytest.raises(TableError, match="COUT has no load"):
        edge_shares(40 * FJ, 1.8, {"SUM": "fall", "COUT": "rise"}, {"SUM": 10 * FF})


def test_edge_without_switching_output_fails():
    with pytest.raises(TableError, match="no output switches"):
        edge_shares(40 * FJ, 1.8, {}, {"SUM": 10 * FF, "COUT": 5 * FF})


# ------------------------------------------------------------------
# Main-phase tables of fa_1 by hand
# ------------------------------------------------------------------

# leakage per input vector (A B CIN), each value its own
LEAKAGE = {leakage_state(bits): (1 + number) * 1e-9
           for number, bits in enumerate(plan.vectors(["A", "B", "CIN"]))}
WINDOWS = (1e-9, 2e-9)


def fa_job(logic, points):
    """One slew and one load per state; points gives (key, output, state index, load)."""
    layout = dict(slews=[0.1e-9], inputs=["A", "B", "CIN"], loads={}, points={})
    for key, output, index, load in points:
        layout["loads"][output] = [load]
        layout["points"][key] = dict(output=output, state=index, slew=0, load=0,
                                     windows=list(WINDOWS))
    return SimpleNamespace(corner=TT, layout=layout, label="tt_025C_1v80/fa_1/main")


def charges(key, first, second):
    return {f"{key}_d1": 100e-12, f"{key}_t1": 80e-12, f"{key}_d2": 110e-12,
            f"{key}_t2": 90e-12, f"{key}_q1": first, f"{key}_q2": second}


@pytest.fixture
def fa_case(load_logic):
    logic = load_logic("extracted", "fa_1")
    states = {"SUM":  [arc_state(logic, "SUM", "A", {"B": 0, "CIN": 0}),
                       arc_state(logic, "SUM", "A", {"B": 0, "CIN": 1})],
              "COUT": [arc_state(logic, "COUT", "A", {"B": 0, "CIN": 1})]}
    job = fa_job(logic, [("sum_alone", "SUM", 0, 20 * FF), ("sum_shared", "SUM", 1, 20 * FF),
                         ("cout_shared", "COUT", 0, 10 * FF)])
    values = {**charges("sum_alone", -60 * FJ, -10 * FJ),
              **charges("sum_shared", -30 * FJ, -70 * FJ),
              **charges("cout_shared", -35 * FJ, -25 * FJ)}
    return logic, states, job, values


def energy_of(charge, after, window):
    """Supply energy less the leakage of the state after the edge, in fJ."""
    return (-charge * 1.8 - LEAKAGE[after] * window) / FJ


def test_fa_1_tables_by_hand(fa_case):
    logic, states, job, values = fa_case
    tables = read_main(job, values, states, Probe("fa_1", TT, leakage=LEAKAGE), logic)
    found = {(table.output, table.sense): table.energy for table in tables}

    # SUM alone: A rising raises SUM, so its 20 fF leaves
    alone = found[("SUM", "positive_unate")]
    assert alone["rise"][0][0] / FJ == pytest.approx(
        energy_of(-60 * FJ, "A&!B&!CIN", 1e-9) - 20 * VDD2, rel=1e-12)
    assert alone["fall"][0][0] / FJ == pytest.approx(
        energy_of(-10 * FJ, "!A&!B&!CIN", 2e-9), rel=1e-12)

    # SUM with COUT: A rising raises the unmeasured COUT (5 fF), A falling the measured SUM
    shared = found[("SUM", "negative_unate")]
    assert shared["fall"][0][0] / FJ == pytest.approx(
        (energy_of(-30 * FJ, "A&!B&CIN", 1e-9) - 5 * VDD2) / 2, rel=1e-12)
    assert shared["rise"][0][0] / FJ == pytest.approx(
        (energy_of(-70 * FJ, "!A&!B&CIN", 2e-9) - 20 * VDD2) / 2, rel=1e-12)

    # COUT with SUM: A rising raises the measured COUT, A falling the unmeasured SUM
    carry = found[("COUT", "positive_unate")]
    assert carry["rise"][0][0] / FJ == pytest.approx(
        (energy_of(-35 * FJ, "A&!B&CIN", 1e-9) - 10 * VDD2) / 2, rel=1e-12)
    assert carry["fall"][0][0] / FJ == pytest.approx(
        (energy_of(-25 * FJ, "!A&!B&CIN", 2e-9) - 5 * VDD2) / 2, rel=1e-12)


@pytest.mark.parametrize("name", ["sum_shared_q1", "cout_shared_q2", "sum_alone_d1"])
def test_fa_1_missing_value_fails(fa_case, name):
    logic, states, job, values = fa_case
    del values[name]
    with pytest.raises(TableError, match=name):
        read_main(job, values, states, Probe("fa_1", TT, leakage=LEAKAGE), logic)


def test_fa_1_missing_leakage_fails(fa_case):
    logic, states, job, values = fa_case
    leakage = {state: value for state, value in LEAKAGE.items() if state != "A&!B&CIN"}
    with pytest.raises(TableError, match="A&!B&CIN"):
        read_main(job, values, states, Probe("fa_1", TT, leakage=leakage), logic)


def test_state_against_function_fails(fa_case):
    # a SUM state with the wrong sense: A rising lowers SUM where the state expects a rise
    logic, states, job, values = fa_case
    wrong = states["SUM"][1]
    states["SUM"][1] = SimpleNamespace(pin="A", output="SUM", sense="positive_unate",
                                       side=dict(wrong.side))
    with pytest.raises(TableError, match="gives SUM fall edge, not the rise"):
        read_main(job, values, states, Probe("fa_1", TT, leakage=LEAKAGE), logic)


# ------------------------------------------------------------------
# Library entries per arc group
# ------------------------------------------------------------------

def every_state_job(logic, loads):
    """Every arc state on a two by two grid, with charges that differ by point and edge."""
    slews = [0.05e-9, 0.5e-9]
    layout = dict(slews=slews, inputs=list(logic.inputs), loads={}, points={})
    values = {}
    for output in logic.outputs:
        layout["loads"][output] = loads
        for index in range(len(plan.all_states(logic, output))):
            for i in range(2):
                for j in range(2):
                    key = f"{output.lower()}_s{index}_{i}_{j}"
                    layout["points"][key] = dict(output=output, state=index, slew=i, load=j,
                                                 windows=[1.5e-9 + 0.1e-9 * i, 2.5e-9])
                    base = -(20 + 7 * index + 3 * i + j) * FJ
                    values.update(charges(key, base, base / 4))
    job = SimpleNamespace(corner=TT, layout=layout, label=f"tt_025C_1v80/{logic.cell.name}/main")
    return job, values


def entry_of(logic, job, values, leakage):
    probe = Probe(logic.cell.name, TT, leakage=leakage,
                  limits={output: job.layout["loads"][output][-1] for output in logic.outputs},
                  capacitance={pin: {"rise": 2 * FF, "fall": 2 * FF} for pin in logic.inputs})
    config = SimpleNamespace(grid=Grid(), lef="small.lef")
    per_state = read_main(job, values, characterise.states_by_output(logic), probe, logic)
    entry = characterise.cell_entry(config, logic.cell.name, logic, probe, per_state,
                                    job.layout["loads"], job.layout["slews"],
                                    {logic.cell.name: (1.0, None)})
    return entry, per_state


def all_leakage(logic):
    return {leakage_state(bits): (1 + number) * 1e-10
            for number, bits in enumerate(plan.vectors(logic.inputs))}


def approx_table(table):
    """An energy table with each row as pytest.approx, which takes no nested lists."""
    return {edge: [pytest.approx(row, rel=1e-9, abs=0) for row in rows]
            for edge, rows in table.items()}


@pytest.mark.parametrize("short", ["inv_1", "a21oi_1"])
def test_single_output_tables_unchanged(load_logic, short):
    """Supply energy less leakage and less C VDD^2 of a rising output, as before sharing."""
    logic = load_logic("extracted", short)
    loads = [1 * FF, 30 * FF]
    job, values = every_state_job(logic, loads)
    leakage = all_leakage(logic)
    states = characterise.states_by_output(logic)
    tables = read_main(job, values, states, Probe(short, TT, leakage=leakage), logic)
    (output,) = logic.outputs

    expected = {}
    for key, where in job.layout["points"].items():
        state = states[output][where["state"]]
        first, second = plan.edges(state.sense)
        table = expected.setdefault(where["state"], {"rise": empty(2, 2), "fall": empty(2, 2)})
        for number, edge in ((1, first), (2, second)):
            levels = {**state.side, state.pin: 1 if number == 1 else 0}
            after = leakage_state({pin: levels[pin] for pin in logic.inputs})
            energy = (-values[f"{key}_q{number}"] * 1.8
                      - leakage[after] * where["windows"][number - 1])
            if edge == "rise":
                energy -= loads[where["load"]] * 1.8 * 1.8
            table[edge][where["slew"]][where["load"]] = energy
    assert [table.energy for table in tables] == [approx_table(expected[index])
                                                  for index in sorted(expected)]

    # one group per pin, so the library tables are the old means over the pin's states
    entry, _ = entry_of(logic, job, values, leakage)
    powers = entry["outputs"][0]["energy"]
    assert [power["pin"] for power in powers] == logic.inputs
    for power, group in zip(powers, logic.groups):
        members = [table for table in tables if table.pin == power["pin"]]
        assert power["table"] == approx_table(mean_energy(members))
        assert power["when"] == (None if group.condition == "1" else group.condition)


def test_fa_1_power_per_group(load_logic):
    logic = load_logic("extracted", "fa_1")
    job, values = every_state_job(logic, [2 * FF, 40 * FF])
    entry, tables = entry_of(logic, job, values, all_leakage(logic))
    for output in entry["outputs"]:
        groups = [group for group in logic.groups if group.output == output["name"]]
        assert [(p["pin"], p["when"]) for p in output["energy"]] == [
            (group.pin, group.condition) for group in groups]
        for power, group in zip(output["energy"], groups):
            members = [table for table in tables if table.output == group.output
                       and table.pin == group.pin and table.sense == group.sense]
            assert len(members) == len(group.states) == 2
            assert power["table"] == approx_table(mean_energy(members))

    # SUM's two A groups differ, because COUT takes half of one of them
    (sum_pin,) = [output for output in entry["outputs"] if output["name"] == "SUM"]
    shared, alone = [power["table"] for power in sum_pin["energy"] if power["pin"] == "A"]
    assert shared != approx_table(alone)


def test_mean_without_states_fails():
    with pytest.raises(TableError, match="no state"):
        mean_energy([])


def test_mean_over_missing_point_fails(load_logic):
    logic = load_logic("extracted", "fa_1")
    job, values = every_state_job(logic, [2 * FF, 40 * FF])
    tables = read_main(job, values, characterise.states_by_output(logic),
                       Probe("fa_1", TT, leakage=all_leakage(logic)), logic)
    first, second = [table for table in tables if table.output == "SUM" and table.pin == "B"
                     and table.sense == "positive_unate"]
    second.energy["fall"][1][0] = None
    with pytest.raises(TableError, match=r"\{'A': 1, 'CIN': 1\}: no fall energy at \(1, 0\)"):
        mean_energy([first, second])


def test_opensta_reads_fa_1_entry(load_logic, tmp_path, tool):
    sta = tool("sta")
    logic = load_logic("extracted", "fa_1")
    job, values = every_state_job(logic, [2 * FF, 40 * FF])
    entry, _ = entry_of(logic, job, values, all_leakage(logic))
    library = tmp_path / "pesad_tt_025C_1v80.lib"
    library.write_text(liberty.library_text(TT, [entry], 2, 1.5e-9, "0.1.0"))
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {library}\nreport_lib_cell pesad_tt_025C_1v80/{FA}\n")
    result = subprocess.run([sta, "-no_init", "-exit", str(script)], capture_output=True,
                            text=True, timeout=60, cwd=tmp_path)
    log = result.stdout + result.stderr
    assert result.returncode == 0, log
    assert "Warning" not in log and "Error" not in log, log
    assert library.read_text().count("when : ") == 8 + 9, "8 leakage and 9 internal_power whens"


# ------------------------------------------------------------------
# fa_1 against the direct integral of each transient
# ------------------------------------------------------------------

SLEW       = 100e-12
WINDOW     = 3e-9
ALONE_LOAD = 20 * FF
BOUND      = (0.01, 0.01 * FJ)


def config_file(folder):
    path = folder / "pesad.toml"
    path.write_text(f"[run]\n"
                    f'corner_file = "{CORNER_FILE}"\n'
                    f'corners     = ["tt_025C_1v80"]\n'
                    f'netlists    = "{REPOSITORY / "build" / "extracted" / "{cell}.spice"}"\n'
                    f'build       = "{folder / "build"}"\n'
                    f'cells       = ["{FA}"]\n')
    return path


@pytest.fixture(scope="module")
def pesad_run(tmp_path_factory, extracted_netlist, tool):
    """Leakage and three arc points of fa_1 through pesad's own deck: SUM alone at 20 fF,
    and SUM and COUT of one side state, each at 5 fF so that both see the same circuit."""
    tool("ngspice")
    extracted_netlist("fa_1")
    folder = tmp_path_factory.mktemp("energy_pesad")
    config = plan.load_config(config_file(folder))
    ((cell, logic),) = characterise.load_cells(config).values()
    corner = config.corners[0]

    probe_context, _, probe_layout = plan.probe_context(config, corner, cell, logic)
    context = plan.deck_context(config, corner, cell, logic, "energy")
    context["leakage"] = probe_context["leakage"]
    expected = list(probe_layout["leakage"])

    states = {"SUM":  [arc_state(logic, "SUM", "A", {"B": 0, "CIN": 0}),
                       arc_state(logic, "SUM", "A", {"B": 0, "CIN": 1})],
              "COUT": [arc_state(logic, "COUT", "A", {"B": 0, "CIN": 1})]}
    layout = dict(slews=[SLEW], inputs=list(logic.inputs), points={},
                  loads={"SUM": [SIDE_LOAD, ALONE_LOAD], "COUT": [SIDE_LOAD]})
    for key, output, index, column in (("sum_alone", "SUM", 0, 1), ("sum_shared", "SUM", 1, 0),
                                       ("cout_shared", "COUT", 0, 0)):
        pair = plan.arc_point(logic, corner, config.grid, key, states[output][index], SLEW,
                              layout["loads"][output][column], WINDOW)
        context["arcs"] += pair
        expected += plan.arc_values(key)
        layout["points"][key] = dict(output=output, state=index, slew=0, load=column,
                                     windows=[plan.span(point) for point in pair])
    context["parts"] = ["leakage.sp", "arcs.sp"]

    job = plan.Job(cell=cell.name, corner=corner, phase="energy", deck=spice.render(**context),
                   expected=expected, folder=folder / "run", models=config.models, layout=layout)
    TEST_CACHE.mkdir(parents=True, exist_ok=True)
    result = spice.run_job(job, cache=TEST_CACHE)
    assert result.ok, f"{result.error} (log {result.log})"

    leakage = {leakage_state(bits): result.values[key]
               for key, bits in probe_layout["leakage"].items()}
    tables = read_main(result.job, result.values, states, Probe(cell.name, corner, leakage=leakage),
                       logic)
    found = {(table.output, tuple(table.side.values())): table.energy for table in tables}
    return dict(config=config, alone=found[("SUM", (0, 0))], sum_shared=found[("SUM", (0, 1))],
                cout_shared=found[("COUT", (0, 1))])


def integral(time, current, start, stop):
    """Trapezoid integral of a sampled current from start to stop."""
    inside = (time > start) & (time < stop)
    points = numpy.concatenate(([start], time[inside], [stop]))
    return numpy.trapezoid(numpy.interp(points, time, current), points)


@pytest.fixture(scope="module")
def direct_run(pesad_run, tmp_path_factory):
    """Energy less leakage of each instance of the plain deck, in J."""
    config = pesad_run["config"]
    folder = tmp_path_factory.mktemp("energy_direct")
    ramp = SLEW / 0.6
    stop = plan.START + ramp + WINDOW
    text = Template((CASES / "fa_1_direct.sp").read_text()).substitute(
        models=config.models, netlist=config.netlist(FA),
        ramp_end=f"{(plan.START + ramp) * 1e12:.6f}p", stop=f"{stop * 1e12:.6f}p",
        alone_load=f"{ALONE_LOAD / FF:.4f}f")
    (folder / "deck.sp").write_text(text)
    (folder / ".spiceinit").write_text(spice.SPICEINIT)
    run = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True,
                         text=True, stdin=subprocess.DEVNULL, timeout=600)
    log = run.stdout + run.stderr
    assert run.returncode == 0 and spice.aborted(log) is None, log[-3000:]

    leakage = {}
    for number in range(1, 5):
        match = re.search(rf"^leak{number}\s*=\s*(\S+)", log, re.MULTILINE)
        assert match, f"leak{number} missing from {folder}:\n{log[-3000:]}"
        leakage[number] = float(match.group(1))
    data = numpy.loadtxt(folder / "supply.txt", skiprows=1)
    assert data.shape[1] == 5 and data[-1, 0] == pytest.approx(stop, rel=1e-6, abs=0)

    # each instance starts in the state that its partner ends in
    partner = {1: 2, 2: 1, 3: 4, 4: 3}
    span = ramp + WINDOW
    return {number: -1.8 * integral(data[:, 0], data[:, number], plan.START, stop)
            - leakage[partner[number]] * span for number in range(1, 5)}


def within(value, reference):
    return abs(value - reference) <= max(BOUND[0] * abs(reference), BOUND[1])


# instance of the plain deck, pesad table and edge, rising loads, switching outputs
DIRECT = {
    "SUM alone, A rises":      (1, "alone", "rise", [ALONE_LOAD], 1),
    "SUM alone, A falls":      (2, "alone", "fall", [], 1),
    "SUM with COUT, A rises":  (3, "sum_shared", "fall", [SIDE_LOAD], 2),
    "SUM with COUT, A falls":  (4, "sum_shared", "rise", [SIDE_LOAD], 2),
    "COUT with SUM, A rises":  (3, "cout_shared", "rise", [SIDE_LOAD], 2),
    "COUT with SUM, A falls":  (4, "cout_shared", "fall", [SIDE_LOAD], 2),
}


@pytest.mark.parametrize("case", DIRECT)
def test_fa_1_share_against_direct_integral(pesad_run, direct_run, case):
    number, table, edge, rising, count = DIRECT[case]
    column = 1 if table == "alone" else 0
    value = pesad_run[table][edge][0][column]
    direct = (direct_run[number] - sum(rising) * VDD2) / count
    assert within(value, direct), (f"{case}: pesad {value / FJ:.4f} fJ, direct integral "
                                   f"{direct / FJ:.4f} fJ")


@pytest.mark.parametrize("number, sum_edge, cout_edge", [(3, "fall", "rise"), (4, "rise", "fall")])
def test_fa_1_shared_tables_add_up(pesad_run, direct_run, number, sum_edge, cout_edge):
    cell = direct_run[number] - SIDE_LOAD * VDD2
    total = pesad_run["sum_shared"][sum_edge][0][0] + pesad_run["cout_shared"][cout_edge][0][0]
    assert within(total, cell), (f"A edge of instance {number}: SUM and COUT tables add up to "
                                 f"{total / FJ:.4f} fJ, the cell drew {cell / FJ:.4f} fJ")
