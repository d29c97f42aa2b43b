# ------------------------------------------------------------------
# test_plan.py   run configuration, corners and grid axes
# ------------------------------------------------------------------

import pytest

from pesad.plan import ConfigError, Grid, geometric, load_config

BAD_PROCESS = """\
[[corner]]
name    = "xx_025C_1v80"
process = "xx"
vdd     = 1.80
temp    = 25
"""


# ------------------------------------------------------------------
# Configuration
# ------------------------------------------------------------------

def test_config_loads(write_config):
    config = load_config(write_config(["inv_1"], grid="[grid]\nload_min_pf = 0.0005\n"))
    assert [corner.name for corner in config.corners] == ["tt_025C_1v80"]
    assert config.corners[0].process == "tt"
    assert config.corners[0].vdd == 1.8
    assert config.grid.load_min == pytest.approx(0.5e-15, rel=1e-12, abs=0)
    assert config.netlist(config.cells[0]).is_file()


def test_unknown_kit(write_config):
    with pytest.raises(ConfigError, match="nokit"):
        load_config(write_config(["inv_1"], kit="nokit"))


def test_unknown_corner(write_config):
    with pytest.raises(ConfigError, match="tt_999C_9v99"):
        load_config(write_config(["inv_1"], corners=["tt_999C_9v99"]))


def test_process_missing_from_models(tmp_path, write_config):
    corners = tmp_path / "corners.toml"
    corners.write_text(BAD_PROCESS)
    path = write_config(["inv_1"], corners=["xx_025C_1v80"], corner_file=corners)
    with pytest.raises(ConfigError, match="corner xx_025C_1v80"):
        load_config(path)


def test_unknown_grid_key(write_config):
    path = write_config(["inv_1"], grid="[grid]\nslew_maximum_ns = 2.0\n")
    with pytest.raises(ConfigError, match="slew_maximum_ns"):
        load_config(path)


# ------------------------------------------------------------------
# Grid
# ------------------------------------------------------------------

def test_slew_axis():
    slews = geometric(0.01e-9, 1.5e-9, 8)
    assert len(slews) == 8
    assert slews[0] == 0.01e-9
    assert slews[-1] == 1.5e-9
    ratios = [high / low for low, high in zip(slews, slews[1:])]
    assert ratios == pytest.approx([150 ** (1 / 7)] * 7, rel=1e-9)


@pytest.mark.parametrize("low, high, count", [(1e-9, 1e-9, 8), (0.0, 1e-9, 8), (1e-12, 1e-9, 1)])
def test_bad_axis(low, high, count):
    with pytest.raises(ConfigError):
        geometric(low, high, count)


@pytest.mark.parametrize("slew, step", [
    (39e-12,  1.95e-12),
    (40e-12,  2e-12),
    (41e-12,  2e-12),
    (1.5e-9,  2e-12),
    (10e-12,  0.5e-12),
])
def test_max_step(slew, step):
    assert Grid().max_step(slew) == pytest.approx(step, rel=1e-12, abs=0)


# ------------------------------------------------------------------
# Exit codes
# ------------------------------------------------------------------

def test_bad_config_exits_2(write_config, capsys):
    from pesad.cli import main
    assert main(["characterise", "--config", str(write_config(["inv_1"], kit="nokit"))]) == 2
    assert "nokit" in capsys.readouterr().err


def test_failed_job_exits_1(write_config, monkeypatch, capsys):
    from pesad import characterise
    from pesad.cli import main

    def run(config, workers, use_cache=True):
        return {}, [("tt_025C_1v80/sky130_fd_sc_hd__inv_1/main", "3 expected values missing",
                     "build/runs/tt_025C_1v80/sky130_fd_sc_hd__inv_1/main/ngspice.log")]

    monkeypatch.setattr(characterise, "run", run)
    assert main(["characterise", "--config", str(write_config(["inv_1"]))]) == 1


# ------------------------------------------------------------------
# Grid size
# ------------------------------------------------------------------

@pytest.mark.parametrize("points", [4, 16])
def test_grid_points_in_range(write_config, points):
    config = load_config(write_config(["inv_1"], grid=f"[grid]\npoints = {points}\n"))
    assert config.grid.points == points
    slews = config.grid.power_slews()
    assert len(set(slews)) == 3


@pytest.mark.parametrize("points", ["3", "17", "8.0", '"8"', "true"])
def test_grid_points_refused(write_config, points):
    path = write_config(["inv_1"], grid=f"[grid]\npoints = {points}\n")
    with pytest.raises(ConfigError, match=r"\[grid\] points .* from 4 to 16"):
        load_config(path)


def test_grid_number_garbled(write_config):
    path = write_config(["inv_1"], grid='[grid]\nslew_max_ns = "1.5"\n')
    with pytest.raises(ConfigError, match="slew_max_ns"):
        load_config(path)


def test_spice_layer_below_plan():
    import subprocess
    import sys
    code = "import sys, pesad.spice; print('pesad.plan' in sys.modules)"
    shown = subprocess.run([sys.executable, "-c", code], capture_output=True, text=True, check=True)
    assert shown.stdout.strip() == "False"
