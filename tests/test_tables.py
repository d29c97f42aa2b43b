# ------------------------------------------------------------------
# test_tables.py   interpolation, probe reading and state reduction
# ------------------------------------------------------------------

from types import SimpleNamespace

import pytest

from pesad.logic import ArcState
from pesad.plan import Corner, Grid
from pesad.tables import (Probe, StateTable, TableError, bilinear, interval, read_main,
                          read_probe, reduce_states)

TT = Corner("tt_025C_1v80", "tt", 1.80, 25.0)


# ------------------------------------------------------------------
# Interpolation
# ------------------------------------------------------------------

# f = x*y + x^2 + y^2, so bilinear is exact only at the nodes
ROWS    = [1.0, 2.0, 4.0]
COLUMNS = [1.0, 3.0, 9.0]
TABLE   = [[ 3.0,  13.0,  91.0],
           [ 7.0,  19.0, 103.0],
           [21.0,  37.0, 133.0]]


def test_table_is_curved():
    assert TABLE == [pytest.approx([x * y + x * x + y * y for y in COLUMNS], rel=1e-12)
                     for x in ROWS]
    assert len({value for line in TABLE for value in line}) == 9


@pytest.mark.parametrize("value, index", [
    (0.5, 0), (1.0, 0), (1.5, 0), (2.0, 1), (3.9, 1), (4.0, 1), (8.0, 1),
])
def test_interval(value, index):
    assert interval(ROWS, value) == index


def test_interval_needs_two_points():
    with pytest.raises(TableError):
        interval([1.0], 1.0)
    with pytest.raises(TableError):
        bilinear([1.0], COLUMNS, [TABLE[0]], 1.0, 2.0)


def test_bilinear_nodes():
    for i, row in enumerate(ROWS):
        for j, column in enumerate(COLUMNS):
            value = bilinear(ROWS, COLUMNS, TABLE, row, column)
            assert value == pytest.approx(TABLE[i][j], rel=1e-12)


def test_bilinear_first_interval():
    # x = 1.25, y = 2.5: u = 0.25 along rows, v = 0.75 along columns
    expected = (0.75 * 0.25 * 3.0 + 0.25 * 0.25 * 7.0
                + 0.75 * 0.75 * 13.0 + 0.25 * 0.75 * 19.0)
    assert expected == pytest.approx(11.875, rel=1e-12)
    assert bilinear(ROWS, COLUMNS, TABLE, 1.25, 2.5) == pytest.approx(11.875, rel=1e-12)


def test_bilinear_last_interval():
    # x = 3.5, y = 4.5: u = 0.75 along rows, v = 0.25 along columns
    expected = (0.25 * 0.75 * 19.0 + 0.75 * 0.75 * 37.0
                + 0.25 * 0.25 * 103.0 + 0.75 * 0.25 * 133.0)
    assert expected == pytest.approx(55.75, rel=1e-12)
    assert bilinear(ROWS, COLUMNS, TABLE, 3.5, 4.5) == pytest.approx(55.75, rel=1e-12)


# ------------------------------------------------------------------
# Probe phase
# ------------------------------------------------------------------

LIMIT = 140e-15
TARGET = 1.5e-9


def probe_job():
    """Probe layout of an inverter, as plan.probe_job writes it."""
    layout = dict(leakage={"lk_0": {"A": 0}, "lk_1": {"A": 1}},
                  pincap={"pc_a_0": dict(pin="A", side={}, output="Y")},
                  pinpower={}, inputs=["A"],
                  maxcap={"Y": dict(tag="y", states=[("A", {}, "negative_unate")])})
    return SimpleNamespace(cell="sky130_fd_sc_hd__inv_1", corner=TT,
                           label="tt_025C_1v80/sky130_fd_sc_hd__inv_1/probe", layout=layout)


def probe_values(transition=TARGET):
    values = {"lk_0": 3.4e-12, "lk_1": 5.9e-12,
              "pc_a_0_qr": -4.36e-15, "pc_a_0_qf": 4.35e-15,
              "y_lim0": LIMIT, "y_lim1": LIMIT}
    figures = {"vs": (15e-12, 20e-12, 12e-12, 15e-12),
               "vl": (120e-12, 60e-12, 130e-12, 50e-12),
               "ws": (470e-12, 600e-12, 1070e-12, transition),
               "wl": (700e-12, 800e-12, 1400e-12, 1.55e-9)}
    for name, (d1, t1, d2, t2) in figures.items():
        values.update({f"y_{name}0_d1": d1, f"y_{name}0_t1": t1,
                       f"y_{name}0_d2": d2, f"y_{name}0_t2": t2})
    return values


def test_probe_figures():
    probe = read_probe(probe_job(), probe_values(), Grid())
    assert probe.leakage == {"!A": 3.4e-12, "A": 5.9e-12}
    assert probe.capacitance["A"]["rise"] == pytest.approx(4.36e-15 / 1.8, rel=1e-9, abs=0)
    assert probe.capacitance["A"]["fall"] == pytest.approx(4.35e-15 / 1.8, rel=1e-9, abs=0)
    assert probe.limits == {"Y": LIMIT}

    # slowest edge of each window probe
    assert probe.predict("Y", 0.01e-9, 0.5e-15) == pytest.approx(35e-12, rel=1e-9, abs=0)
    assert probe.predict("Y", 1.5e-9, 0.5e-15) == pytest.approx(180e-12, rel=1e-9, abs=0)
    assert probe.predict("Y", 0.01e-9, LIMIT) == pytest.approx(2570e-12, rel=1e-9, abs=0)
    assert probe.predict("Y", 1.5e-9, LIMIT) == pytest.approx(2950e-12, rel=1e-9, abs=0)


def test_quiet_input_energy():
    # nand2-like: A toggles with B = 0 at three slews, output held high
    job = probe_job()
    job.layout["inputs"] = ["A", "B"]
    job.layout["leakage"] = {"lk_0": {"A": 0, "B": 0}, "lk_2": {"A": 1, "B": 0}}
    values = probe_values()
    values.update({"lk_0": 2e-12, "lk_2": 4e-12})
    values.pop("lk_1")
    charges = {}
    for number in range(3):
        key = f"ip_a_0_{number}"
        job.layout["pinpower"][key] = dict(pin="A", side={"B": 0}, slew=number,
                                           windows=(1e-9, 2e-9))
        charges[key] = (-1e-15 * (number + 1), 0.5e-15)
        values[f"{key}_q1"], values[f"{key}_q2"] = charges[key]
    probe = read_probe(job, values, Grid())

    # rise: 1.8 V times the charge drawn, less 4 pW over 1 ns after the edge
    assert probe.pin_energy["A"]["rise"][2] == pytest.approx(1.8 * 3e-15 - 4e-12 * 1e-9,
                                                             rel=1e-9, abs=0)
    # fall: charge returned to the supply, less 2 pW over 2 ns
    assert probe.pin_energy["A"]["fall"][2] == pytest.approx(-1.8 * 0.5e-15 - 2e-12 * 2e-9,
                                                             rel=1e-9, abs=0)
    assert len(probe.pin_energy["A"]["rise"]) == 3


@pytest.mark.parametrize("error", [0.049, -0.049])
def test_confirm_within_tolerance(error):
    probe = read_probe(probe_job(), probe_values(TARGET * (1 + error)), Grid())
    assert probe.confirm["Y"]["error"] == pytest.approx(error, rel=1e-9)


@pytest.mark.parametrize("error", [0.051, -0.051])
def test_confirm_outside_tolerance(error):
    with pytest.raises(TableError, match="load limit of Y"):
        read_probe(probe_job(), probe_values(TARGET * (1 + error)), Grid())


@pytest.mark.parametrize("name, value", [("pc_a_0_qr", 4.36e-15), ("pc_a_0_qf", 0.0)])
def test_capacitance_not_positive(name, value):
    values = probe_values()
    values[name] = value
    with pytest.raises(TableError, match="capacitance"):
        read_probe(probe_job(), values, Grid())


def two_state_probe(first, second):
    """Two pin capacitance states and two load limit states, values given in order."""
    job = probe_job()
    job.layout["pincap"]["pc_a_1"] = dict(pin="A", side={}, output="Y")
    job.layout["maxcap"]["Y"]["states"].append(("A", {}, "negative_unate"))
    values = probe_values()
    values.update({"pc_a_0_qr": -first * 1.8, "pc_a_0_qf": first * 1.8,
                   "pc_a_1_qr": -second * 1.8, "pc_a_1_qf": second * 1.8})
    for name in ("vs", "vl", "ws", "wl"):
        for what in ("d1", "t1", "d2", "t2"):
            values[f"y_{name}1_{what}"] = values[f"y_{name}0_{what}"]
    return job, values


@pytest.mark.parametrize("first, second", [(2.0e-15, 2.5e-15), (2.5e-15, 2.0e-15)])
def test_largest_capacitance_in_both_orders(first, second):
    job, values = two_state_probe(first, second)
    probe = read_probe(job, values, Grid())
    assert probe.capacitance["A"]["rise"] == pytest.approx(2.5e-15, rel=1e-9, abs=0)
    assert probe.capacitance["A"]["fall"] == pytest.approx(2.5e-15, rel=1e-9, abs=0)


@pytest.mark.parametrize("slower", [0, 1])
def test_worst_state_at_limit_in_both_orders(slower):
    # the slower state sits 6 % above 1.5 ns and must fail the confirm
    job, values = two_state_probe(2.0e-15, 2.0e-15)
    values[f"y_ws{slower}_t1"] = TARGET * 1.06
    with pytest.raises(TableError, match="load limit of Y"):
        read_probe(job, values, Grid())


@pytest.mark.parametrize("slower", [0, 1])
def test_slowest_window_in_both_orders(slower):
    job, values = two_state_probe(2.0e-15, 2.0e-15)
    values[f"y_vs{slower}_d1"] = 100e-12
    probe = read_probe(job, values, Grid())
    assert probe.predict("Y", 0.01e-9, 0.5e-15) == pytest.approx(120e-12, rel=1e-9, abs=0)


@pytest.mark.parametrize("name", ["lk_1", "pc_a_0_qf", "y_lim1", "y_ws0_t2", "y_wl0_d1"])
def test_missing_value(name):
    values = probe_values()
    del values[name]
    with pytest.raises((KeyError, TableError)):
        read_probe(probe_job(), values, Grid())


# ------------------------------------------------------------------
# Reduction over states
# ------------------------------------------------------------------

def state(delay, transition, side):
    """Two by two tables of one state; delay and transition give (rise, fall)."""
    return StateTable(pin="A1", output="Y", sense="negative_unate", side=side,
                      delay=dict(rise=delay[0], fall=delay[1]),
                      transition=dict(rise=transition[0], fall=transition[1]),
                      energy={})


def flat(value):
    return [[value, value], [value, value]]


FAST = state((flat(10.0), flat(30.0)), (flat(1.0), flat(3.0)), {"A2": 1, "B1": 0})
SLOW = state((flat(20.0), flat(40.0)), (flat(2.0), flat(4.0)), {"A2": 0, "B1": 0})


@pytest.mark.parametrize("order", [(FAST, SLOW), (SLOW, FAST)])
def test_slower_state_wins(order):
    group = reduce_states(list(order))
    slow = order.index(SLOW)
    for edge in ("rise", "fall"):
        assert group.delay[edge] == SLOW.delay[edge]
        assert group.transition[edge] == SLOW.transition[edge]
        assert group.chosen[edge] == flat(slow)


def test_crossing_states():
    # the first state is slower at the small loads, the second at the large ones
    first = state(([[50.0, 10.0], [60.0, 20.0]], flat(5.0)),
                  ([[5.0, 1.0], [6.0, 2.0]], flat(0.5)), {"B": 0})
    second = state(([[40.0, 30.0], [45.0, 70.0]], flat(6.0)),
                   ([[4.0, 3.0], [4.5, 7.0]], flat(0.6)), {"B": 1})
    group = reduce_states([first, second])
    assert group.delay["rise"] == [[50.0, 30.0], [60.0, 70.0]]
    assert group.transition["rise"] == [[5.0, 3.0], [6.0, 7.0]]
    assert group.chosen["rise"] == [[0, 1], [0, 1]]
    assert group.delay["fall"] == flat(6.0)
    assert group.transition["fall"] == flat(0.6)


@pytest.mark.parametrize("swap", [False, True])
def test_transition_is_the_widest_state_apart_from_delay(swap):
    # delays tie within 1 and cross between the points; the faster state's transitions are
    # wider at three points, the slower one's at the last, and all eight values differ
    slower = state(([[101.0, 202.0], [303.0, 400.0]], flat(5.0)),
                   ([[11.0, 21.0], [31.0, 47.0]], flat(0.5)), {"B": 0, "CIN": 1})
    faster = state(([[100.0, 201.0], [302.0, 401.0]], flat(6.0)),
                   ([[13.0, 24.0], [35.0, 44.0]], flat(0.6)), {"B": 1, "CIN": 0})
    group = reduce_states([faster, slower] if swap else [slower, faster])
    assert group.delay["rise"] == [[101.0, 202.0], [303.0, 401.0]]
    assert group.transition["rise"] == [[13.0, 24.0], [35.0, 47.0]]
    first, second = (1, 0) if swap else (0, 1)
    assert group.chosen["rise"] == [[first, first], [first, second]]
    assert group.transition["fall"] == flat(0.6)


def test_no_states():
    with pytest.raises(TableError):
        reduce_states([])


# ------------------------------------------------------------------
# Energy
# ------------------------------------------------------------------

LOAD   = 10e-15
FIRST  = 1e-9
SECOND = 2e-9
LEAK   = {"!A": 1e-9, "A": 2e-9}
RISE   = -20e-15
FALL   = -1.5e-15


def one_input(sense):
    """Buffer or inverter on A, as pesad.logic gives it."""
    table = [0, 1] if sense == "positive_unate" else [1, 0]
    return SimpleNamespace(inputs=["A"], outputs=["Y"],
                           value=lambda output, vector: table[vector["A"]])


@pytest.mark.parametrize("sense", ["negative_unate", "positive_unate"])
def test_energy(sense):
    key = "y_s0_00"
    job = SimpleNamespace(corner=TT, layout=dict(
        slews=[0.1e-9], loads={"Y": [LOAD]}, inputs=["A"],
        points={key: dict(output="Y", state=0, slew=0, load=0, windows=[FIRST, SECOND])}))
    job.label = "tt_025C_1v80/cell/main"
    states = {"Y": [ArcState(pin="A", output="Y", sense=sense, side={})]}
    probe = Probe(cell="cell", corner=TT, leakage=LEAK)
    first, second = (RISE, FALL) if sense == "positive_unate" else (FALL, RISE)
    values = {f"{key}_d1": 30e-12, f"{key}_t1": 40e-12, f"{key}_d2": 35e-12,
              f"{key}_t2": 45e-12, f"{key}_q1": first, f"{key}_q2": second}
    (table,) = read_main(job, values, states, probe, one_input(sense))

    # A is high for the 1 ns window of its rising edge and low for the 2 ns of its falling one
    leak_first = 2e-9 * 1.0e-9
    leak_second = 1e-9 * 2.0e-9
    if sense == "positive_unate":
        rise = 20e-15 * 1.8 - leak_first - 10e-15 * 1.8 ** 2
        fall = 1.5e-15 * 1.8 - leak_second
    else:
        fall = 1.5e-15 * 1.8 - leak_first
        rise = 20e-15 * 1.8 - leak_second - 10e-15 * 1.8 ** 2
    assert table.energy["rise"][0][0] == pytest.approx(rise, rel=1e-9, abs=0)
    assert table.energy["fall"][0][0] == pytest.approx(fall, rel=1e-9, abs=0)
    assert table.delay["rise" if sense == "positive_unate" else "fall"][0][0] == 30e-12
