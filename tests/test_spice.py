# ------------------------------------------------------------------
# test_spice.py   ngspice output, input slews, reruns, digest and progress
# ------------------------------------------------------------------

import io
import re
import shutil
from pathlib import Path

import pytest

from pesad import spice
from pesad.plan import Corner, Job
from pesad.spice import MeasureError, parse_values, run_job

CASES = Path(__file__).parent / "cases" / "spice"
TT = Corner("tt_025C_1v80", "tt", 1.80, 25.0)

EXPECTED = ["lk_0", "pc_a_0_qr", "pc_a_0_qf",
            "y_ta0_d1", "y_ta0_t1", "y_ta0_d2", "y_ta0_t2", "y_lim0"]


def sample(name):
    return (CASES / f"{name}.out").read_text()


# ------------------------------------------------------------------
# Parsing
# ------------------------------------------------------------------

def test_good_output():
    values = parse_values(sample("good"), EXPECTED)
    assert values == {"lk_0": 3.444915e-12, "pc_a_0_qr": -4.36153e-15, "pc_a_0_qf": 4.35851e-15,
                      "y_ta0_d1": 2.866771e-11, "y_ta0_t1": 2.707376e-11,
                      "y_ta0_d2": 5.972042e-11, "y_ta0_t2": 6.740807e-11,
                      "y_lim0": 1.415827e-13}


def test_unexpected_names_ignored():
    assert parse_values(sample("good"), ["y_ta0_d1"]) == {"y_ta0_d1": 2.866771e-11}


@pytest.mark.parametrize("name, culprit", [
    ("missing",  "y_ta0_t1"),
    ("repeated", "y_ta0_d2"),
    ("nan",      "y_lim0"),
    ("garbled",  "pc_a_0_qf"),
])
def test_bad_output(name, culprit):
    with pytest.raises(MeasureError, match=culprit):
        parse_values(sample(name), EXPECTED, source=f"{name}.out")


# ------------------------------------------------------------------
# Aborted transients and measure windows
# ------------------------------------------------------------------

ABORTED = ["early", "q_cut", "q_after"]
WINDOWS = {"pc_a_0_qr": (2e-11, 4.22412e-09), "pc_a_0_qf": (4.22412e-09, 8.42825e-09)}
CUT = "q_cut               =  -1.86323e-15 from=  1.00000e-11 to=  {stop}\n"


def test_aborted_deck_fails(tmp_path, tool):
    tool("ngspice")
    deck = (CASES / "aborted.sp").read_text()
    job = Job(cell="aborted", corner=TT, phase="probe", deck=deck, expected=ABORTED,
              folder=tmp_path / "run", models=Path(__file__))
    result = run_job(job, cache=None)
    assert not result.ok and result.runs == 1
    assert "aborted a transient" in result.error
    assert result.values == {}

    # what the check stands against: every name printed, one integral cut, one zero
    log = (tmp_path / "run" / "ngspice.log").read_text()
    assert "tran simulation(s) aborted" in log
    assert "from=  nan" in log
    text = log.replace("tran simulation(s) aborted", "").replace("Timestep too small", "")
    with pytest.raises(MeasureError, match="q_cut"):
        parse_values(text, ABORTED, windows=spice.asked_windows(deck))


def test_aborted_deck_reruns_once(tmp_path, tool):
    tool("ngspice")
    deck = (CASES / "aborted.sp").read_text()

    def again():
        return Job(cell="aborted", corner=TT, phase="probe", deck=deck, expected=ABORTED,
                   folder=tmp_path / "run", models=Path(__file__))

    job = again()
    job.rerun = again
    result = run_job(job, cache=None)
    assert not result.ok and result.runs == 2
    assert "aborted" in result.error


def test_asked_windows():
    deck = (CASES / "aborted.sp").read_text()
    assert spice.asked_windows(deck) == {"q_cut": (1e-11, 9e-10), "q_after": (3e-9, 3.5e-9)}
    assert spice.asked_windows("meas tran q integ i(v1) from=0.1n to=2p\n") == \
        {"q": (pytest.approx(1e-10, rel=1e-12, abs=0), pytest.approx(2e-12, rel=1e-12, abs=0))}
    with pytest.raises(MeasureError, match="'q'"):
        spice.asked_windows("meas tran q integ i(v1) from={t1} to=2n\n")


def test_good_output_windows():
    values = parse_values(sample("good"), EXPECTED, windows=WINDOWS)
    assert values["pc_a_0_qf"] == 4.35851e-15


@pytest.mark.parametrize("stop, passes", [
    ("9.00000e-10", True),
    ("9.00008e-10", True),
    ("9.00010e-10", False),
    ("8.99990e-10", False),
    ("6.25001e-11", False),
    ("nan",         False),
])
def test_echoed_window(stop, passes):
    text = CUT.format(stop=stop)
    windows = {"q_cut": (1e-11, 9e-10)}
    if passes:
        assert parse_values(text, ["q_cut"], windows=windows) == {"q_cut": -1.86323e-15}
    else:
        with pytest.raises(MeasureError, match="q_cut"):
            parse_values(text, ["q_cut"], windows=windows)


def test_window_echo_missing_or_start_moved():
    windows = {"q_cut": (1e-11, 9e-10)}
    with pytest.raises(MeasureError, match="does not echo"):
        parse_values("q_cut = -1.86323e-15\n", ["q_cut"], windows=windows)
    moved = "q_after             =  0.00000e+00 from=  nan to=  3.50000e-09\n"
    with pytest.raises(MeasureError, match="q_after"):
        parse_values(moved, ["q_after"], windows={"q_after": (3e-9, 3.5e-9)})


# ------------------------------------------------------------------
# Failed measures and the rerun
# ------------------------------------------------------------------

DIVIDER = """\
* resistor divider, {title}
V1 top 0 pwl(0 0 1n 1)
R1 top mid 1k
R2 mid 0 1k
.control
set noaskquit
tran 10p {stop}
meas tran cross when v(mid)={level}
meas tran peak max v(mid)
quit
.endc
.end
"""

# The divider output never passes 0.5 V, and it passes 0.25 V at 0.5 ns.
NEVER   = DIVIDER.format(title="threshold out of reach", stop="0.4n", level="0.9")
EARLY   = DIVIDER.format(title="stop time too short", stop="0.4n", level="0.25")
DOUBLED = DIVIDER.format(title="stop time doubled", stop="0.8n", level="0.25")


def divider_job(folder, deck, rerun_deck):
    reruns = []

    def rerun():
        again = Job(cell="divider", corner=TT, phase="probe", deck=rerun_deck,
                    expected=["cross", "peak"], folder=folder, models=Path(__file__),
                    layout=dict(stop=0.8e-9))
        reruns.append(again)
        return again

    job = Job(cell="divider", corner=TT, phase="probe", deck=deck, expected=["cross", "peak"],
              folder=folder, models=Path(__file__), rerun=rerun, layout=dict(stop=0.4e-9))
    return job, reruns


def test_rerun_also_fails(tmp_path, tool):
    tool("ngspice")
    job, reruns = divider_job(tmp_path / "run", NEVER, NEVER)
    result = run_job(job, cache=None)
    assert not result.ok
    assert result.runs == 2
    assert len(reruns) == 1
    assert result.values == {}
    assert "cross" in result.error
    assert not (tmp_path / "run" / "values.json").exists()


def test_rerun_succeeds(tmp_path, tool):
    tool("ngspice")
    job, reruns = divider_job(tmp_path / "run", EARLY, DOUBLED)
    result = run_job(job, cache=None)
    assert result.ok
    assert result.runs == 2
    assert len(reruns) == 1
    assert result.error == ""
    assert result.values["cross"] == pytest.approx(0.5e-9, rel=1e-3, abs=0)
    assert result.values["peak"] == pytest.approx(0.4, rel=1e-6)
    assert "stop time doubled" in (tmp_path / "run" / "deck.sp").read_text()
    assert (tmp_path / "run" / "values.json").is_file()

    # the result belongs to the job that ran, layout and all
    assert result.job is reruns[0]
    assert result.job.layout == {"stop": 0.8e-9}


def test_no_rerun(tmp_path, tool):
    tool("ngspice")
    job = Job(cell="divider", corner=TT, phase="probe", deck=EARLY, expected=["cross", "peak"],
              folder=tmp_path / "run", models=Path(__file__))
    result = run_job(job, cache=None)
    assert not result.ok
    assert result.runs == 1


# ------------------------------------------------------------------
# Input slew
# ------------------------------------------------------------------

ASKED = 100e-12
LABEL = "tt_025C_1v80/ramp/probe"


@pytest.mark.parametrize("measured, passes", [
    (100.00e-12, True),
    (100.99e-12, True),
    ( 99.01e-12, True),
    (101.01e-12, False),
    ( 98.99e-12, False),
    (101.20e-12, False),
    ( 98.80e-12, False),
    (  0.00,     False),
])
def test_input_slew_limit(measured, passes):
    values = {"p_i1": measured}
    if passes:
        spice.check_slews(values, {"p_i1": ASKED}, LABEL)
    else:
        with pytest.raises(spice.SlewError, match=rf"^{LABEL}: input slew 'p_i1' measured "):
            spice.check_slews(values, {"p_i1": ASKED}, LABEL)


@pytest.mark.parametrize("first, second, culprit", [
    (101.2e-12, 100.0e-12, "p_i1"),
    (100.0e-12, 101.2e-12, "p_i2"),
    ( 98.8e-12, 100.0e-12, "p_i1"),
    (100.0e-12,  98.8e-12, "p_i2"),
])
def test_input_slew_names_the_point_off(first, second, culprit):
    values = {"p_i1": first, "p_i2": second}
    with pytest.raises(spice.SlewError, match=f"'{culprit}'") as error:
        spice.check_slews(values, {"p_i1": ASKED, "p_i2": ASKED}, LABEL)
    shown = "+1.20 %" if max(first, second) > ASKED else "-1.20 %"
    assert f"against 1.000000e-10 s asked ({shown})" in str(error.value)


@pytest.mark.parametrize("values, asked, reason", [
    ({},                 {"p_i1": ASKED},   "was not measured"),
    ({"p_i2": ASKED},    {"p_i1": ASKED},   "was not measured"),
    ({"p_i1": ASKED},    {"p_i1": None},    "asks for None"),
    ({"p_i1": ASKED},    {"p_i1": "1e-10"}, "asks for '1e-10'"),
    ({"p_i1": ASKED},    {"p_i1": True},    "asks for True"),
    ({"p_i1": 0.0},      {"p_i1": 0.0},     "asks for 0.0"),
    ({"p_i1": -ASKED},   {"p_i1": -ASKED},  "asks for -1e-10"),
])
def test_input_slew_missing_or_garbled(values, asked, reason):
    with pytest.raises(spice.SlewError, match=re.escape(reason)):
        spice.check_slews(values, asked, LABEL)


RAMP = """\
* ramp into an RC load, {title}
V_A a 0 pwl(0 0)
R1 a y 1k
C_Y y 0 10f
.control
set noaskquit
alter @v_a[pwl] = [ 0 0 20p 0 {end} 1.8 ]
tran 1p 1n
meas tran p_i1 trig v(a) val=0.36 td=0 rise=1 targ v(a) val=1.44 td=0 rise=1
meas tran p_d1 trig v(a) val=0.9 td=0 rise=1 targ v(y) val=0.9 td=0 rise=1
quit
.endc
.end
"""


@pytest.mark.parametrize("slew, passes", [(100.0e-12, True), (100.8e-12, True),
                                          (101.2e-12, False), (98.8e-12, False)])
def test_input_slew_checked_after_run(tmp_path, tool, slew, passes):
    tool("ngspice")
    deck = RAMP.format(title=f"{slew * 1e12:.1f} ps", end=f"{20e-12 + slew / 0.6:.9e}")
    reruns = []
    job = Job(cell="ramp", corner=TT, phase="probe", deck=deck, expected=["p_i1", "p_d1"],
              folder=tmp_path / "run", models=Path(__file__), slews={"p_i1": ASKED},
              rerun=lambda: reruns.append(1))
    result = run_job(job, cache=None)
    assert result.runs == 1 and not reruns
    if passes:
        assert result.ok, result.error
        assert result.values["p_i1"] == pytest.approx(slew, rel=1e-5, abs=0)
    else:
        assert not result.ok and result.values == {}
        assert result.error.startswith(f"{LABEL}: input slew 'p_i1' measured ")
        assert not (tmp_path / "run" / "values.json").exists()


# ------------------------------------------------------------------
# Model digest
# ------------------------------------------------------------------

MODEL_TREE = {
    "models.lib":           ".lib tt\n.include continuous/fet.spice\n.lib \"corners.lib\" fet_tt\n"
                            ".endl tt\n\n.lib ss\n.include continuous/fet.spice\n"
                            ".lib \"corners.lib\" fet_ss\n.endl ss\n",
    "corners.lib":          ".lib fet_tt\n.include \"corners/tt.spice\"\n.endl fet_tt\n\n"
                            ".lib fet_ss\n.include \"corners/ss.spice\"\n.endl fet_ss\n",
    "continuous/fet.spice": ".param toxe_slope = 0.0\n",
    "corners/tt.spice":     ".param vth0_shift = 0.0\n",
    "corners/ss.spice":     ".param vth0_shift = 0.05\n",
}


def model_tree(folder):
    for name, text in MODEL_TREE.items():
        (folder / name).parent.mkdir(parents=True, exist_ok=True)
        (folder / name).write_text(text)
    return folder / "models.lib"


def test_model_files_follow_section(tmp_path):
    top = model_tree(tmp_path)
    files = [path.relative_to(tmp_path) for path in spice.model_files(top, "tt")]
    assert files == [Path("models.lib"), Path("continuous/fet.spice"), Path("corners.lib"),
                     Path("corners/tt.spice")]


def test_model_files_section_in_any_case(tmp_path):
    top = model_tree(tmp_path)
    assert spice.model_files(top, "TT") == spice.model_files(top, "tt")
    assert spice.model_files(top, "Ss") == spice.model_files(top, "ss")


def loading(models, section):
    """The divider deck with the models of one section loaded."""
    title, rest = NEVER.split("\n", 1)
    return f'{title}\n.lib "{models}" {section}\n{rest}'


def test_model_change_changes_key(tmp_path, tool):
    tool("ngspice")
    models = model_tree(tmp_path)
    key = spice.cache_key(loading(models, "tt"))
    assert spice.cache_key(loading(models, "tt")) == key
    assert spice.cache_key(loading(models, "ss")) != key

    # a file that the deck does not load, then one that it does
    (tmp_path / "corners" / "ss.spice").write_text(".param vth0_shift = 0.051\n")
    assert spice.cache_key(loading(models, "tt")) == key
    (tmp_path / "corners" / "tt.spice").write_text(".param vth0_shift = 0.001\n")
    assert spice.cache_key(loading(models, "tt")) != key


def test_kit_models_follow_section(kit_models):
    files = spice.model_files(kit_models, "tt")
    names = {path.name for path in files}
    assert {"tt.spice", "models_fet.spice", "parameters_fet_tt.spice"} <= names
    assert "ss.spice" not in names
    assert all(path.is_file() for path in files)


# ------------------------------------------------------------------
# Cache after an interrupted run
# ------------------------------------------------------------------

def test_finished_job_survives_restart(tmp_path, tool, monkeypatch):
    tool("ngspice")
    models = model_tree(tmp_path / "models")
    cache = tmp_path / "cache"
    job = Job(cell="divider", corner=TT, phase="probe", deck=DOUBLED, expected=["cross", "peak"],
              folder=tmp_path / "run", models=models)
    first = run_job(job, cache=cache)
    assert first.ok and not first.cached
    assert (cache / f"{job.key}.json").is_file()
    assert not list(cache.glob(".*.tmp"))

    # a restarted run must take the stored values and start no ngspice
    def refuse(*arguments):
        raise AssertionError("ngspice started for a finished job")

    monkeypatch.setattr(spice, "run_ngspice", refuse)
    again = Job(cell="divider", corner=TT, phase="probe", deck=DOUBLED,
                expected=["cross", "peak"], folder=tmp_path / "run2", models=models)
    second = run_job(again, cache=cache)
    assert second.cached and second.values == first.values


@pytest.mark.parametrize("entry", ['{"job": "x", "values": {"cross": 1e-9, "peak": 0.4}}',
                                   '{"job": "x", "seconds": 1.0, "values": {"cross": 1e-9}}',
                                   '{"job": "x", "seconds": 1.0, "valu'])
def test_incomplete_cache_entry_runs_again(tmp_path, tool, entry):
    tool("ngspice")
    models = model_tree(tmp_path / "models")
    cache = tmp_path / "cache"
    cache.mkdir()
    job = Job(cell="divider", corner=TT, phase="probe", deck=DOUBLED, expected=["cross", "peak"],
              folder=tmp_path / "run", models=models)
    (cache / f"{spice.cache_key(DOUBLED)}.json").write_text(entry)
    result = run_job(job, cache=cache)
    assert result.ok and not result.cached and result.runs == 1


# ------------------------------------------------------------------
# Progress
# ------------------------------------------------------------------

class Terminal(io.StringIO):
    def isatty(self):
        return True


def pool_jobs(folder, stand_in):
    """One probe that adds two main jobs, the second of which fails."""
    def job(cell, phase):
        return Job(cell=cell, corner=TT, phase=phase, deck="", expected=[],
                   folder=folder / TT.name / cell / phase, models=Path(__file__))

    stand_in.fail(TT.name, "second", "main")

    def follow(result):
        if result.job.phase == "probe":
            return [job("first", "main"), job("second", "main")]
        return []

    return [job("first", "probe")], follow


LEFT = re.compile(r"(\d+) done, (\d+) failed, (\d+) left")


def test_progress_lines_count_added_jobs(tmp_path, standin):
    jobs, follow = pool_jobs(tmp_path, standin)
    log = io.StringIO()
    results = spice.run_pool(jobs, 1, follow=follow, stream=log)
    assert len(results) == 3 and sum(result.ok for result in results) == 2

    lines = log.getvalue().splitlines()
    counts = [tuple(map(int, LEFT.search(line).groups())) for line in lines]
    # the two main jobs may finish in either order
    assert counts[0] == (1, 0, 2) and counts[-1] == (2, 1, 0)
    assert [(done + failed, left) for done, failed, left in counts] == [(1, 2), (2, 1), (3, 0)]
    assert lines[0].endswith(f"{TT.name}/first/probe ok")


def test_progress_bar_full_only_at_end(tmp_path, standin):
    jobs, follow = pool_jobs(tmp_path, standin)
    terminal = Terminal()
    spice.run_pool(jobs, 1, follow=follow, stream=terminal)

    shown = terminal.getvalue()
    assert shown.endswith("\n") and shown.count("\n") == 1
    frames = shown.rstrip("\n").split("\r")[1:]
    assert len(frames) == 3
    for frame in frames[:-1]:
        assert not frame.endswith(" 0 left") and "." in frame.split("]")[0]
    assert frames[-1] == "[" + "#" * 30 + "] 2 done, 1 failed, 0 left"
