# ------------------------------------------------------------------
# test_signals.py   SIGINT and SIGTERM during a run
# ------------------------------------------------------------------

import json
import os
import signal
import subprocess
import sys
import threading
import time
from pathlib import Path

import pytest

from conftest import REPOSITORY, read_status
from pesad import spice
from pesad.plan import Job
from test_spice import DOUBLED, TT, model_tree

INTERVAL   = 0.05
POLLS      = 6000
EXIT_POLLS = 600
RERUN_TIME = 900

# an ngspice control loop that outlasts every test, about 50 s without a signal
LOOP = """\
* control loop until stopped
V1 a 0 1
R1 a 0 1k
.control
let i = 0
while i < 1000000
let i = i + 1
end
echo loop=1
quit
.endc
.end
"""


# ------------------------------------------------------------------
# Process table
# ------------------------------------------------------------------

def ancestors(pid):
    chain = []
    for _ in range(64):
        parent = read_status(pid).get("PPid")
        if parent in (None, "0"):
            break
        pid = int(parent)
        chain.append(pid)
    return chain


def ngspice_of(folder, parent=None):
    """Live ngspice processes working under folder, or below the process parent."""
    folder = Path(folder).resolve()
    found = {}
    for entry in Path("/proc").glob("[0-9]*"):
        fields = read_status(entry.name)
        if fields.get("Name") != "ngspice" or fields.get("State", "").startswith("Z"):
            continue
        try:
            cwd = Path(os.readlink(entry / "cwd"))
        except OSError:
            continue
        if cwd.is_relative_to(folder) or (parent is not None and parent in ancestors(entry.name)):
            found[int(entry.name)] = cwd
    return found


def kill_left(processes):
    for pid in processes:
        try:
            os.kill(pid, signal.SIGKILL)
        except ProcessLookupError:
            pass


# ------------------------------------------------------------------
# pesad in a subprocess
# ------------------------------------------------------------------

class Run:
    def __init__(self, config, command, *extra):
        self.folder = config.parent
        self.build = self.folder / "build"
        self.err = self.folder / f"{command}.err"
        environment = dict(os.environ, PYTHONPATH=str(REPOSITORY), OMP_NUM_THREADS="1")
        arguments = [sys.executable, "-m", "pesad.cli", command, "--config", str(config),
                     "-j", "2", *extra]
        with open(self.err, "w") as err:
            self.process = subprocess.Popen(arguments, cwd=self.folder, env=environment,
                                            stdout=subprocess.DEVNULL, stderr=err,
                                            stdin=subprocess.DEVNULL, start_new_session=True)

    def cached_jobs(self):
        return {json.loads(path.read_text())["job"]
                for path in (self.build / "cache").glob("*.json")}

    def running(self):
        return ngspice_of(self.build / "runs", self.process.pid)

    def labels(self, folders):
        return {str(folder.relative_to((self.build / "runs").resolve())) for folder in folders}

    def wait_for(self, ready, what):
        """Poll until ready() holds; returns its value."""
        for _ in range(POLLS):
            if self.process.poll() is not None:
                pytest.fail(f"pesad exited with {self.process.returncode} before {what}: "
                            f"{self.err.read_text()[-2000:]}")
            value = ready()
            if value:
                return value
            time.sleep(INTERVAL)
        self.abandon()
        pytest.fail(f"no {what} after {POLLS} polls")

    def send(self, number, group):
        if group:
            os.killpg(self.process.pid, number)
        else:
            self.process.send_signal(number)
        for _ in range(EXIT_POLLS):
            if self.process.poll() is not None:
                return self.process.returncode
            time.sleep(INTERVAL)
        self.abandon()
        pytest.fail(f"pesad still ran {EXIT_POLLS} polls after the signal")

    def abandon(self):
        try:
            os.killpg(self.process.pid, signal.SIGKILL)
        except ProcessLookupError:
            pass
        self.process.wait()
        kill_left(self.running())


def written(build):
    """Files of the run outside its job folders and cache."""
    return sorted(str(path.relative_to(build)) for path in build.rglob("*")
                  if path.is_file() and path.parts[len(build.parts)] not in ("runs", "cache"))


def check_stopped(run, number, before):
    """Exit code, one line naming the stopped jobs, no ngspice left and nothing written."""
    left = run.running()
    kill_left(left)
    text = run.err.read_text()
    name = signal.Signals(number).name
    lines = [line for line in text.splitlines() if line.startswith(f"pesad: {name} received")]

    assert not left, f"ngspice left running: {left}"
    assert "Traceback" not in text, text[-3000:]
    assert run.process.returncode == 128 + number, text[-3000:]
    assert len(lines) == 1, text[-3000:]
    for label in run.labels(before.values()):
        assert f"build/runs/{label}" in lines[0]
    assert written(run.build) == []
    assert not (run.build / "runs" / "cost.json").exists()
    assert not run.labels(before.values()) & run.cached_jobs()


# ------------------------------------------------------------------
# Interrupted runs
# ------------------------------------------------------------------

SIGNALS = [pytest.param(signal.SIGTERM, False, id="SIGTERM-kill"),
           pytest.param(signal.SIGINT, True, id="SIGINT-terminal")]


@pytest.mark.parametrize("number, group", SIGNALS)
def test_characterise_interrupted_then_resumed(write_config, extracted_netlist, tool, number,
                                               group):
    tool("ngspice")
    extracted_netlist("inv_1")
    config = write_config(["inv_1"])
    run = Run(config, "characterise")

    # a finished job and a running ngspice
    def ready():
        running = run.running()
        return running if running and run.cached_jobs() else None

    before = run.wait_for(ready, "finished job beside a running ngspice")
    run.send(number, group)
    check_stopped(run, number, before)
    finished = run.cached_jobs()
    stopped = run.labels(before.values())
    assert finished and stopped

    # the rerun takes finished jobs from the cache and runs the stopped ones
    rerun = subprocess.run([sys.executable, "-m", "pesad.cli", "characterise", "--config",
                            str(config), "-j", "2"], cwd=config.parent, capture_output=True,
                           text=True, timeout=RERUN_TIME,
                           env=dict(os.environ, PYTHONPATH=str(REPOSITORY), OMP_NUM_THREADS="1"))
    assert rerun.returncode == 0, rerun.stderr[-3000:]
    for label in finished:
        assert f"{label} cached" in rerun.stderr
    for label in stopped:
        assert f"{label} ok" in rerun.stderr
    cost = json.loads((run.build / "runs" / "cost.json").read_text())
    cached = {row["job"]: row["cached"] for row in cost["jobs"]}
    assert {label for label, flag in cached.items() if flag} == finished
    assert all(not cached[label] for label in stopped)


# converge stops two main jobs at once, effort its s_ref run outside the pool
@pytest.mark.parametrize("command, phase, number, group", [
    pytest.param("converge", "main", signal.SIGTERM, False, id="converge-SIGTERM"),
    pytest.param("effort", "sref", signal.SIGINT, True, id="effort-SIGINT"),
])
def test_other_commands_interrupted(write_config, extracted_netlist, tool, command, phase,
                                    number, group):
    tool("ngspice")
    extracted_netlist("inv_1")
    config = write_config(["inv_1"])
    run = Run(config, command, "--report", str(config.parent / "build" / "report.md"))

    def ready():
        running = run.running()
        # a main job runs in main/OUTPUT/STATE below the cell's folder
        return running if any(part.startswith(phase) for cwd in running.values()
                              for part in cwd.parts[-3:]) else None

    before = run.wait_for(ready, f"ngspice in a {phase} job")
    run.send(number, group)
    check_stopped(run, number, before)


# ------------------------------------------------------------------
# Pool and job
# ------------------------------------------------------------------

class Alarm(Exception):
    pass


@pytest.fixture
def halt(monkeypatch):
    """A fresh stop state, and a SIGTERM handler that fails the test if pesad has none."""
    def alarm(number, frame):
        raise Alarm(f"signal {number} reached the test's own handler")

    monkeypatch.setattr(spice, "_halt", spice.Halt())
    previous = signal.signal(signal.SIGTERM, alarm)
    yield alarm
    signal.signal(signal.SIGTERM, previous)


def loop_job(folder, models, reruns):
    def rerun():
        reruns.append(folder)
        return loop_job(folder, models, reruns)

    return Job(cell="loop", corner=TT, phase="main", deck=LOOP, expected=["loop"],
               folder=folder, models=models, rerun=rerun)


def test_pool_stops_on_signal(tmp_path, tool, halt):
    tool("ngspice")
    models = model_tree(tmp_path / "models")
    cache = tmp_path / "cache"
    reruns = []
    quick = Job(cell="divider", corner=TT, phase="probe", deck=DOUBLED,
                expected=["cross", "peak"], folder=tmp_path / "quick", models=models)
    slow = loop_job(tmp_path / "slow", models, reruns)

    # signal once the quick job is cached and the loop runs
    sent = []

    def sender():
        for _ in range(POLLS):
            if list(cache.glob("*.json")) and ngspice_of(tmp_path / "slow"):
                sent.append(True)
                os.kill(os.getpid(), signal.SIGTERM)
                return
            time.sleep(INTERVAL)

    thread = threading.Thread(target=sender)
    thread.start()
    try:
        with pytest.raises(spice.Interrupted) as stop:
            spice.run_pool([quick, slow], 2, cache=cache)
    finally:
        thread.join()
        left = ngspice_of(tmp_path)
        kill_left(left)

    assert sent
    assert stop.value.code == 143
    assert stop.value.folders == [tmp_path / "slow"] and stop.value.left == []
    assert not left
    assert reruns == []
    assert [json.loads(path.read_text())["job"] for path in cache.glob("*.json")] == [quick.label]
    assert not (tmp_path / "slow" / "values.json").exists()
    assert signal.getsignal(signal.SIGTERM) is halt


def test_no_ngspice_after_signal(tmp_path, tool, halt):
    tool("ngspice")
    models = model_tree(tmp_path / "models")
    reruns = []
    job = loop_job(tmp_path / "slow", models, reruns)
    spice._halt.number = signal.SIGTERM
    with pytest.raises(spice.Stopped):
        spice.run_job(job, cache=tmp_path / "cache")
    assert reruns == []
    assert not (tmp_path / "cache").exists()
    assert (tmp_path / "slow" / "ngspice.log").read_text() == ""


# ------------------------------------------------------------------
# Escalation to SIGKILL
# ------------------------------------------------------------------

# sleep inherits the ignored SIGTERM, so the whole group ignores it
STUBBORN = ["sh", "-c", "trap '' TERM; echo ready; while :; do sleep 0.1; done"]
WILLING  = ["sh", "-c", "echo ready; while :; do sleep 0.1; done"]


@pytest.mark.parametrize("command, ending", [(WILLING, -signal.SIGTERM),
                                             (STUBBORN, -signal.SIGKILL)])
def test_stop_children_escalates(tmp_path, halt, monkeypatch, command, ending):
    monkeypatch.setattr(spice, "TERM_POLLS", 10)
    log = tmp_path / "log"
    with open(log, "w") as stream:
        process = spice.start(command, tmp_path, stream)
    try:
        for _ in range(POLLS):
            if "ready" in log.read_text():
                break
            time.sleep(INTERVAL)
        assert spice.stop_children() == []
        assert process.returncode == ending
    finally:
        if process.poll() is None:
            process.kill()
        spice.release(process)
    assert spice._halt.children == {}


def test_interrupted_line():
    folder = Path.cwd() / "build" / "runs" / "tt_025C_1v80" / "cell" / "main"
    assert str(spice.Interrupted(signal.SIGINT)) == \
        "SIGINT received with no ngspice running, finished jobs stay in the cache"
    assert str(spice.Interrupted(signal.SIGTERM, [folder, folder], [folder])) == \
        ("SIGTERM received, stopped ngspice in 2 jobs (build/runs/tt_025C_1v80/cell/main, "
         "build/runs/tt_025C_1v80/cell/main), ngspice in build/runs/tt_025C_1v80/cell/main "
         "did not end after SIGKILL, finished jobs stay in the cache")
    assert spice.Interrupted(signal.SIGINT).code == 130


# ------------------------------------------------------------------
# Signals held while outputs are written
# ------------------------------------------------------------------

@pytest.mark.parametrize("number", [signal.SIGINT, signal.SIGTERM], ids=["SIGINT", "SIGTERM"])
def test_held_signal_waits_for_block(halt, number):
    done = []
    with pytest.raises(spice.Interrupted) as stop:
        with spice.stop_on_signals():
            with spice.signals_held():
                os.kill(os.getpid(), number)
                time.sleep(INTERVAL)
                done.append("first")
                done.append("second")
            done.append("after")
    assert done == ["first", "second"]
    assert stop.value.held and stop.value.code == 128 + number
    assert str(stop.value) == (f"{signal.Signals(number).name} received while the outputs were "
                               f"written, held until the set was whole, finished jobs stay in "
                               f"the cache")


def test_held_block_restores_handlers(halt):
    before = {number: signal.getsignal(number) for number in spice.STOP_SIGNALS}
    with spice.signals_held():
        pass
    assert {number: signal.getsignal(number) for number in spice.STOP_SIGNALS} == before

    # with no handler of pesad's, the held Ctrl-C is Python's own afterwards
    with pytest.raises(KeyboardInterrupt):
        with spice.signals_held():
            os.kill(os.getpid(), signal.SIGINT)
            time.sleep(INTERVAL)
