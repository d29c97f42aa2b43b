# ------------------------------------------------------------------
# test_effort_corners.py   tau, s_ref and p_inv at every built corner
# ------------------------------------------------------------------

import os
import re
import subprocess
from string import Template

import pytest

from conftest import CORNER_FILE, LIBRARY, REPOSITORY, cached_build
from pesad import effort, plan
from pesad.spice import SPICEINIT

INV = f"{LIBRARY}__inv_1"
CASES = REPOSITORY / "tests" / "cases" / "effort"
EDGES = ("rise", "fall")

# the corners that CI builds, read from the committed run configuration
BUILT = ("tt_025C_1v80", "tt_100C_1v80", "ss_125C_1v60", "ff_n55C_1v95")

# tau against the hand slope and each edge's g against its own slope, as at tt (section
# 11.3); p_inv against the hand intercept, tightly enough that a halved or doubled p fails
SLOPE_AGREE = 0.05
P_AGREE = 0.15
G_MEAN = (0.8, 1.25)

# s_ref against the mean transition of a direct run at h = 4 driven at s_ref: the fixed
# point stops within 1 % between runs, and the deck is another one
SREF_AGREE = 0.03


def test_built_corners_are_the_committed_run():
    config = plan.load_config(REPOSITORY / "pesad.toml")
    assert tuple(corner.name for corner in config.corners) == BUILT


@pytest.fixture(scope="module", params=BUILT)
def inverter(request, tmp_path_factory, extracted_netlist, tool):
    """pesad effort on inv_1 alone at one corner, and two direct runs at its s_ref."""
    tool("ngspice")
    extracted_netlist("inv_1")
    name = request.param
    folder = tmp_path_factory.mktemp(f"inv_{name}")
    build = cached_build(folder)
    path = folder / "pesad.toml"
    path.write_text(f"[run]\n"
                    f'corner_file = "{CORNER_FILE}"\n'
                    f'corners     = ["{name}"]\n'
                    f'netlists    = "{REPOSITORY / "build" / "extracted" / "{cell}.spice"}"\n'
                    f'build       = "{build}"\n'
                    f'cells       = ["{INV}"]\n')
    config = plan.load_config(path)
    workers = int(os.environ.get("JOBS", "2"))
    results, failures, misses, _ = effort.run(config, workers)
    assert failures == [] and misses == [], (failures, misses)
    reference, rows = effort.read_result(effort.result_path(config, config.corners[0]))
    fits = {row["edge"]: row for row in rows if row["cell"] == INV}
    direct = {h: direct_delays(folder / f"h{h}", config, config.corners[0],
                               reference["s_ref_ps"],
                               {edge: h * fits[edge]["c_in_ff"] for edge in EDGES})
              for h in (2, 4, 8)}
    return dict(corner=name, reference=reference, fits=fits, direct=direct)


def direct_delays(folder, config, corner, slew_ps, loads_ff):
    """Delay (drise, dfall) and transition (trise, tfall) in ps from a plain deck of the
    extracted inv_1."""
    folder.mkdir(parents=True)
    text = Template((CASES / "inv_corner.sp").read_text()).substitute(
        models=config.models, section=corner.process, temp=f"{corner.temp:g}",
        vdd=f"{corner.vdd:g}", low=f"{corner.vdd * 0.2:g}", half=f"{corner.vdd * 0.5:g}",
        high=f"{corner.vdd * 0.8:g}", netlist=config.netlist(INV),
        ramp_end=f"{20 + slew_ps / 0.6:.4f}p",
        rise_load=f"{loads_ff['rise']:.5f}f", fall_load=f"{loads_ff['fall']:.5f}f")
    (folder / "deck.sp").write_text(text)
    (folder / ".spiceinit").write_text(SPICEINIT)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True,
                            text=True, stdin=subprocess.DEVNULL, timeout=300)
    log = result.stdout + result.stderr
    found = {}
    for name in ("drise", "dfall", "trise", "tfall"):
        match = re.search(rf"^{name}\s*=\s*(\S+)", log, re.MULTILINE)
        assert match, f"{name} missing from the direct run in {folder}:\n{log[-2000:]}"
        found[name] = float(match.group(1)) * 1e12
    return found


def slope(direct, edge):
    return (direct[8][f"d{edge}"] - direct[2][f"d{edge}"]) / (8 - 2)


def test_tau_against_hand_slope(inverter):
    hand = sum(slope(inverter["direct"], edge) for edge in EDGES) / len(EDGES)
    assert hand == pytest.approx(inverter["reference"]["tau_ps"], rel=SLOPE_AGREE), \
        inverter["corner"]


def test_g_per_edge_against_hand_slope(inverter):
    # from h = 4 to 8, inside each edge's domain: the domain drops the fall points below
    # h = 3 or 4, where the fall delay bends, so the slope from h = 2 was 12 % above the
    # fitted fall g at ff_n55C_1v95
    tau = inverter["reference"]["tau_ps"]
    direct = inverter["direct"]
    for edge in EDGES:
        assert inverter["fits"][edge]["h_min"] <= 4, (inverter["corner"], edge)
        hand = (direct[8][f"d{edge}"] - direct[4][f"d{edge}"]) / (8 - 4) / tau
        assert hand == pytest.approx(inverter["fits"][edge]["g"], rel=SLOPE_AGREE), \
            (inverter["corner"], edge)


def test_mean_g_in_bounds(inverter):
    assert G_MEAN[0] <= inverter["reference"]["inv_mean_g"] <= G_MEAN[1], inverter["corner"]


def test_p_inv_against_hand_intercept(inverter):
    tau = inverter["reference"]["tau_ps"]
    direct = inverter["direct"]
    hand = sum((direct[2][f"d{edge}"] - 2 * slope(direct, edge)) / tau
               for edge in EDGES) / len(EDGES)
    assert hand == pytest.approx(inverter["reference"]["p_inv"], rel=P_AGREE), \
        inverter["corner"]


def test_s_ref_is_the_fanout_of_4_transition(inverter):
    fanout = inverter["direct"][4]
    mean = (fanout["trise"] + fanout["tfall"]) / 2
    assert mean == pytest.approx(inverter["reference"]["s_ref_ps"], rel=SREF_AGREE), \
        inverter["corner"]

