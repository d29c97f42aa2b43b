# ------------------------------------------------------------------
# spice.py   deck rendering, ngspice runs, parsing and cache
# ------------------------------------------------------------------

import hashlib
import json
import os
import re
import shlex
import shutil
import signal
import subprocess
import sys
import threading
import time
from concurrent.futures import FIRST_COMPLETED, ThreadPoolExecutor, wait
from contextlib import contextmanager
from dataclasses import dataclass, field
from pathlib import Path

import jinja2

from pesad import __version__
from pesad.netlist import NetlistError, parse_number

DECKS = Path(__file__).parent / "decks"

# ngspice sets its own OpenMP thread count, and a second thread spins beside the
# solver unless num_threads is 1, whatever OMP_NUM_THREADS says
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"

LINE = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*(\S+)")
WINDOW = re.compile(r"\bfrom=\s*(\S+)\s+to=\s*(\S+)")
ASKED = re.compile(r"^\s*meas\s+\w+\s+([a-z_][a-z0-9_]*)\s.*\bfrom=(\S+)\s+to=(\S+)",
                   re.IGNORECASE | re.MULTILINE)
ABORTED = ("timestep too small", "simulation(s) aborted")

# an operating point that gmin and source stepping did not find: ngspice then falls back
# to a transient op, prints its values all the same and keeps that solution for the
# analyses that follow, so the whole output is refused
OP_FAILED = ("source stepping failed", "transient op started", "transient op failed",
             "operating point could not be simulated", "operating point failed")

# ngspice echoes a window with six digits, so a request of seven differs by up to 5e-6
WINDOW_TOLERANCE = 1e-5

# measured input 20 % to 80 % time against the slew asked for
SLEW_TOLERANCE = 0.01

# stopping ngspice on a signal
TERM_POLLS    = 100
KILL_POLLS    = 100
POLL_INTERVAL = 0.02
STOP_SIGNALS  = (signal.SIGINT, signal.SIGTERM)


class MeasureError(Exception):
    pass


class SlewError(MeasureError):
    """An input ramp that is not the one asked for, which a rerun cannot mend."""


# ------------------------------------------------------------------
# Rendering
# ------------------------------------------------------------------

_environment = jinja2.Environment(loader=jinja2.FileSystemLoader(str(DECKS)),
                                  undefined=jinja2.StrictUndefined,
                                  keep_trailing_newline=True)


def render(**context):
    return _environment.get_template("phase.sp").render(**context)


# ------------------------------------------------------------------
# Output parsing
# ------------------------------------------------------------------

def asked_windows(deck, source="deck"):
    """The from and to of every windowed measure of a deck, by name."""
    windows = {}
    for name, start, stop in ASKED.findall(deck):
        numbers = parse_number(start), parse_number(stop)
        if None in numbers:
            raise MeasureError(f"{source}: measure '{name}' asks for the window "
                               f"{start} to {stop}, which is not numeric")
        windows[name.lower()] = numbers
    return windows


def same_time(echoed, asked):
    return abs(echoed - asked) <= WINDOW_TOLERANCE * max(abs(asked), 1e-15)


def first_line(text, phrases):
    for line in text.splitlines():
        if any(phrase in line.lower() for phrase in phrases):
            return line.strip()
    return None


def aborted(text):
    return first_line(text, ABORTED)


def failed_operating_point(text):
    return first_line(text, OP_FAILED)


def parse_values(text, expected, source="ngspice output", windows=None):
    """Values of the expected names; a missing, repeated, garbled or cut one fails.

    ngspice exits 0 after it aborts a transient and still prints the measures of that
    transient, an integral cut at the abort or 0 for a window wholly after it, so an
    abort anywhere fails the output and every windowed measure must echo its window.
    It also prints the values of an operating point that it did not find, so such a
    point anywhere fails the output too.
    """
    unfound = failed_operating_point(text)
    if unfound:
        raise MeasureError(f"{source}: ngspice found no operating point ({unfound})")
    stopped = aborted(text)
    if stopped:
        raise MeasureError(f"{source}: ngspice aborted a transient ({stopped})")

    wanted = set(expected)
    windows = windows or {}
    found = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if not match or match.group(1) not in wanted:
            continue
        name, word = match.groups()
        if name in found:
            raise MeasureError(f"{source}: '{name}' is printed twice")
        try:
            value = float(word)
        except ValueError:
            raise MeasureError(f"{source}: '{name}' has the unreadable value '{word}'") from None
        if value != value or value in (float("inf"), float("-inf")):
            raise MeasureError(f"{source}: '{name}' is {word}")
        if name in windows:
            check_window(name, line, windows[name], source)
        found[name] = value
    missing = [name for name in expected if name not in found]
    if missing:
        shown = ", ".join(missing[:5]) + (" ..." if len(missing) > 5 else "")
        raise MeasureError(f"{source}: {len(missing)} expected values missing ({shown})")
    return found


def check_window(name, line, asked, source):
    echo = WINDOW.search(line)
    if not echo:
        raise MeasureError(f"{source}: '{name}' does not echo its window")
    echoed = [parse_number(word) for word in echo.groups()]
    if None in echoed or not all(same_time(e, a) for e, a in zip(echoed, asked)):
        raise MeasureError(f"{source}: '{name}' integrated from {echo.group(1)} to "
                           f"{echo.group(2)}, not from {asked[0]:.6e} to {asked[1]:.6e}")


def check_slews(values, asked, label):
    """Every related input's measured 20 % to 80 % time within 1 % of the slew asked for.

    A source that kept an earlier point's ramp would otherwise give a whole row of
    identical values with no error.
    """
    for name, slew in asked.items():
        if isinstance(slew, bool) or not isinstance(slew, (int, float)) or not slew > 0:
            raise SlewError(f"{label}: input slew '{name}' asks for {slew!r}, "
                            f"not a positive time")
        if name not in values:
            raise SlewError(f"{label}: input slew '{name}' was not measured")
        measured = values[name]
        if not abs(measured - slew) <= SLEW_TOLERANCE * slew:
            raise SlewError(f"{label}: input slew '{name}' measured {measured:.6e} s against "
                            f"{slew:.6e} s asked ({100 * (measured / slew - 1):+.2f} %), "
                            f"more than {100 * SLEW_TOLERANCE:g} % off")


def ngspice_errors(text):
    lines = []
    for line in text.splitlines():
        lowered = line.lower()
        if lowered.startswith("error") or "fatal" in lowered or "failed!" in lowered:
            lines.append(line.strip())
    return lines


# ------------------------------------------------------------------
# Model files
# ------------------------------------------------------------------

class IncludeError(NetlistError):
    pass


def read_lines(path, origin=None):
    """Lines of a model file; an unreadable one is reported at the line that loads it."""
    try:
        return path.read_text(errors="replace").splitlines()
    except OSError as error:
        if origin is None:
            raise IncludeError(path, None, f"cannot read model file ({error.strerror})") from error
        raise IncludeError(*origin, f"cannot read {path} ({error.strerror})") from error


def section_header(words):
    return len(words) == 2 and words[0].lower() == ".lib" and words[1][0] not in "\"'"


def load_statement(line, path, number):
    """(file, section) of an .include or .lib line, or None for any other line.

    An .include loads its whole file, so its section is None.
    """
    words = line.split(maxsplit=1)
    if not words or words[0].lower() not in (".include", ".inc", ".lib"):
        return None
    head = words[0].lower()
    try:
        operands = shlex.split(words[1]) if len(words) > 1 else []
    except ValueError as error:
        raise IncludeError(path, number, f"{words[0]} with a garbled operand ({error})") from None
    if head == ".lib" and len(operands) == 2:
        return operands[0], operands[1]
    if head != ".lib" and len(operands) == 1:
        return operands[0], None
    wanted = "a file and a section" if head == ".lib" else "one file"
    raise IncludeError(path, number, f"{words[0]} needs {wanted}: '{line.strip()}'")


def file_body(path, section=None, origin=None):
    """Numbered lines of a whole model file, or of one .lib section of it."""
    lines = read_lines(path, origin)
    if section is None:
        for number, line in enumerate(lines, 1):
            if section_header(line.split()):
                raise IncludeError(path, number, ".lib section in an included model file, "
                                                 "which pesad does not read")
        return list(enumerate(lines, 1))

    body, start = None, None
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words:
            continue
        if body is None:
            if section_header(words) and words[1].lower() == section.lower():
                body, start = [], number
            continue
        if words[0].lower() == ".endl":
            return body
        if section_header(words):
            raise IncludeError(path, number, f"section {words[1]} opens inside section "
                                             f"{section}, which has no .endl before it")
        body.append((number, line))

    if body is None and origin is not None:
        raise IncludeError(*origin, f"section {section} is not in {path}")
    if body is None:
        raise IncludeError(path, None, f"section {section} not found")
    raise IncludeError(path, start, f"section {section} has no .endl")


def loaded_files(path, section=None, origin=None, found=None):
    """(file, section) of every file that loading a file or one section of it reads.

    Relative names resolve from the folder of the file that holds them, as ngspice does.
    Each file and section is listed once, in load order.
    """
    found = {} if found is None else found
    key = (path.resolve(), section and section.lower())
    if key in found:
        return list(found.values())
    found[key] = (path, section)
    for number, (target, child_section) in load_statements(path, section, origin):
        loaded_files(path.parent / target, child_section, (path, number), found)
    return list(found.values())


_statements = {}


def load_statements(path, section, origin):
    """Numbered (file, section) loads of a file or one section of it.

    A model file is read once per stamp: every deck of a run loads the same files, and
    reading them again for each cache key took most of a cached rerun.
    """
    key = (str(path), section and section.lower())
    try:
        known = stamp(path)
    except OSError:
        known = None
    cached = _statements.get(key)
    if known is not None and cached is not None and cached[0] == known:
        return cached[1]
    loads = []
    for number, line in file_body(path, section, origin):
        statement = load_statement(line, path, number)
        if statement is not None:
            loads.append((number, statement))
    if known is not None:
        _statements[key] = (known, loads)
    return loads


def model_files(models, section):
    """The models file and every file its section loads, in load order."""
    return [path for path, _ in loaded_files(Path(models), section)]


def deck_files(deck):
    """Every file that a deck loads through its .include and .lib lines."""
    found = {}
    # ngspice takes the first line as the title
    for number, line in enumerate(deck.splitlines()[1:], 2):
        statement = load_statement(line, "deck", number)
        if statement is None:
            continue
        target, section = statement
        if not Path(target).is_absolute():
            raise IncludeError("deck", number, f"{target} is a relative name, so the file it "
                                               f"loads depends on the folder the deck runs in")
        loaded_files(Path(target), section, ("deck", number), found)
    return [path for path, _ in found.values()]


# ------------------------------------------------------------------
# Cache key
# ------------------------------------------------------------------

_model_digests = {}
_version_text = None
_lock = threading.Lock()


def stamp(path):
    status = path.stat()
    return status.st_mtime_ns, status.st_size


def model_digest(files):
    # file stamps keep a long-lived process from reusing a stale digest
    stamps = tuple((str(path), *stamp(path)) for path in files)
    with _lock:
        if stamps not in _model_digests:
            digest = hashlib.sha256()
            for path in files:
                digest.update(path.name.encode())
                digest.update(path.read_bytes())
            _model_digests[stamps] = digest.hexdigest()
        return _model_digests[stamps]


def ngspice_version():
    global _version_text
    with _lock:
        if _version_text is None:
            result = subprocess.run(["ngspice", "-v"], capture_output=True, text=True,
                                    stdin=subprocess.DEVNULL)
            _version_text = (result.stdout + result.stderr).strip()
            if result.returncode != 0 or "ngspice" not in _version_text:
                raise RuntimeError("ngspice is not installed or does not run")
        return _version_text


def cache_key(deck):
    """Hash of a deck, the files it loads, the start settings and both versions.

    The files come from the deck's own .include and .lib lines, so that the key follows
    what the deck loads.
    """
    digest = hashlib.sha256()
    for part in (deck, SPICEINIT, model_digest(deck_files(deck)), ngspice_version(),
                 __version__):
        digest.update(part.encode())
        digest.update(b"\0")
    return digest.hexdigest()


# ------------------------------------------------------------------
# Signals
# ------------------------------------------------------------------

# Both derive from BaseException, as KeyboardInterrupt does, so that no handler of
# ordinary errors turns a stop into a failed job or a config error.
class Stopped(BaseException):
    """A job's ngspice was stopped, or never started, because pesad received a signal."""


class Interrupted(BaseException):
    def __init__(self, number, folders=(), left=(), held=False):
        super().__init__(number)
        self.number = number
        self.folders = list(folders)
        self.left = list(left)
        self.held = held

    @property
    def code(self):
        return 128 + self.number

    def __str__(self):
        name = signal.Signals(self.number).name
        if self.held:
            return (f"{name} received while the outputs were written, held until the set was "
                    f"whole, finished jobs stay in the cache")
        if self.folders:
            count = len(self.folders)
            shown = ", ".join(shown_path(folder) for folder in self.folders)
            text = (f"{name} received, stopped ngspice in {count} "
                    f"{'job' if count == 1 else 'jobs'} ({shown})")
        else:
            text = f"{name} received with no ngspice running"
        if self.left:
            shown = ", ".join(shown_path(folder) for folder in self.left)
            text += f", ngspice in {shown} did not end after SIGKILL"
        return text + ", finished jobs stay in the cache"


def shown_path(folder):
    folder = Path(folder)
    try:
        return str(folder.resolve().relative_to(Path.cwd().resolve()))
    except ValueError:
        return str(folder)


class Halt:
    def __init__(self):
        self.number = None
        self.children = {}
        self.stopped = []
        self.depth = 0
        self.held = False
        self.lock = threading.Lock()


_halt = Halt()


def signal_group(process, number):
    # ngspice leads its own process group, which holds any shell it started
    if process.returncode is None:
        try:
            os.killpg(process.pid, number)
        except (ProcessLookupError, PermissionError):
            pass


def note_stopped(folder):
    if folder not in _halt.stopped:
        _halt.stopped.append(folder)


def start(command, folder, log, environment=None):
    """Starts a child in its own session, so that a terminal's Ctrl-C reaches pesad alone."""
    with _halt.lock:
        if _halt.number is not None:
            raise Stopped(folder)
        process = subprocess.Popen(command, cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                   stdin=subprocess.DEVNULL, env=environment,
                                   start_new_session=True)
        _halt.children[process] = folder

    # a signal between the check and the registration missed this child
    if _halt.number is not None:
        note_stopped(folder)
        signal_group(process, signal.SIGTERM)
    return process


def release(process):
    """Forgets a child, stopping it first when its waiting thread was interrupted."""
    if process.poll() is None:
        end([process])
    with _halt.lock:
        _halt.children.pop(process, None)


def end(processes):
    """SIGTERM, then SIGKILL after TERM_POLLS polls; returns the processes still running."""
    for number, polls in ((signal.SIGTERM, TERM_POLLS), (signal.SIGKILL, KILL_POLLS)):
        for process in processes:
            signal_group(process, number)
        for _ in range(polls):
            processes = [process for process in processes if process.poll() is None]
            if not processes:
                return []
            time.sleep(POLL_INTERVAL)
    return processes


def stop_children():
    live = dict(_halt.children)
    left = end(list(live))
    return [live[process] for process in left]


def on_signal(number, frame):
    # The handler takes no lock, because it may interrupt the main thread holding one.
    first = _halt.number is None
    if first:
        _halt.number = number
    for process, folder in dict(_halt.children).items():
        note_stopped(folder)
        signal_group(process, signal.SIGTERM)
    if first:
        raise Interrupted(number)


@contextmanager
def stop_on_signals():
    """SIGINT and SIGTERM stop every ngspice of this process and raise Interrupted.

    Handlers are installed in the main thread only and restored on leaving. Once a
    signal arrived, no ngspice starts until the next outermost entry, because worker
    threads of an interrupted pool may still pick up queued jobs.
    """
    if threading.current_thread() is not threading.main_thread():
        yield
        return
    outermost = _halt.depth == 0
    if outermost:
        _halt.number = None
        _halt.stopped = []
        _halt.held = False
        previous = {number: signal.signal(number, on_signal) for number in STOP_SIGNALS}
    _halt.depth += 1
    try:
        yield
    except (Interrupted, Stopped) as error:
        left = list(getattr(error, "left", []))
        left += [folder for folder in stop_children() if folder not in left]
        raise Interrupted(_halt.number, _halt.stopped, left, _halt.held) from None
    finally:
        _halt.depth -= 1
        if outermost:
            for number, handler in previous.items():
                signal.signal(number, handler)


@contextmanager
def signals_held():
    """SIGINT and SIGTERM wait until the block ends, then reach their own handlers.

    A corner's Liberty, tables, Verilog and cost file are written in such a block, so
    that a stop never leaves new files beside those of an earlier run.
    """
    if threading.current_thread() is not threading.main_thread():
        yield
        return
    held = []
    previous = {number: signal.signal(number, lambda number, frame: held.append(number))
                for number in STOP_SIGNALS}
    try:
        yield
    finally:
        for number, handler in previous.items():
            signal.signal(number, handler)
        if held:
            _halt.held = True
            signal.raise_signal(held[0])


# ------------------------------------------------------------------
# One job
# ------------------------------------------------------------------

@dataclass
class Result:
    job: object
    values: dict = field(default_factory=dict)
    ok: bool = False
    cached: bool = False
    error: str = ""
    log: Path = None
    seconds: float = 0.0
    runs: int = 0


def run_ngspice(folder, deck_text):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "deck.sp").write_text(deck_text)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    started = time.monotonic()
    with open(folder / "ngspice.log", "w") as log:
        process = start(["ngspice", "-b", "deck.sp"], folder, log, environment)
        try:
            process.wait()
        finally:
            release(process)

    # a run that ends while pesad stops has no result, whatever it printed
    if _halt.number is not None:
        raise Stopped(folder)
    seconds = time.monotonic() - started
    return process.returncode, (folder / "ngspice.log").read_text(errors="replace"), seconds


def read_cache_entry(path):
    """A stored job, or None when it is absent or unreadable, so that the job runs again."""
    if not path.is_file():
        return None
    try:
        entry = json.loads(path.read_text())
    except json.JSONDecodeError:
        return None
    if not isinstance(entry, dict) or not isinstance(entry.get("seconds"), (int, float)):
        return None
    if entry.get("attempt", 1) not in (1, 2) or not isinstance(entry.get("values"), dict):
        return None
    return entry


def cached_result(job, cache):
    """The stored result of a job, on the job that made it: the first or its rerun."""
    job.key = cache_key(job.deck)
    entry = read_cache_entry(cache / f"{job.key}.json")
    if entry is None:
        return None
    if entry.get("attempt", 1) == 2:
        if job.rerun is None:
            return None
        job = job.rerun()
    if set(entry["values"]) != set(job.expected):
        return None
    return Result(job=job, values=entry["values"], seconds=entry["seconds"], ok=True,
                  cached=True, log=job.folder / "ngspice.log")


def run_job(job, cache=None):
    """Runs a job, then once more as its whole rerun job, and never fills in a value.

    The result carries the job that ran, so that windows and leakage follow its deck. A
    rerun's values are cached under the first job's key, marked as the second attempt. An
    input ramp off the slew asked for fails at once, because the rerun sets the same ramp.
    """
    if cache is not None:
        stored = cached_result(job, cache)
        if stored is not None:
            return stored

    first = job
    result = Result(job=job, log=job.folder / "ngspice.log")
    for attempt in (1, 2):
        code, text, seconds = run_ngspice(job.folder, job.deck)
        result.job = job
        result.seconds += seconds
        result.runs += 1
        try:
            if code != 0:
                raise MeasureError(f"ngspice exited with {code}")
            values = parse_values(text, job.expected, str(result.log),
                                  asked_windows(job.deck, f"{job.folder}/deck.sp"))
            check_slews(values, job.slews, job.label)
            result.values = values
            result.ok = True
            break
        except MeasureError as error:
            errors = ngspice_errors(text)
            result.error = str(error) + (f"; first ngspice error: {errors[0]}" if errors else "")
            if attempt == 1 and job.rerun is not None and not isinstance(error, SlewError):
                job = job.rerun()
            else:
                break

    if result.ok:
        result.error = ""
        (job.folder / "values.json").write_text(json.dumps(result.values, indent=0))
        if cache is not None:
            cache.mkdir(parents=True, exist_ok=True)
            temporary = cache / f".{first.key}.tmp"
            temporary.write_text(json.dumps({"job": job.label, "seconds": result.seconds,
                                             "attempt": attempt, "values": result.values}))
            os.replace(temporary, cache / f"{first.key}.json")
    return result


# ------------------------------------------------------------------
# Pool
# ------------------------------------------------------------------

class Progress:
    def __init__(self, total, stream=sys.stderr, title=""):
        self.total = total
        self.title = f"{title} " if title else ""
        self.done = 0
        self.failed = 0
        self.stream = stream
        self.tty = stream.isatty()
        self.open = False

    def finish(self, result, added=0):
        # jobs that follow from this one count before the line is shown
        self.total += added
        if result.ok:
            self.done += 1
        else:
            self.failed += 1
        self.show(result)

    def show(self, result=None):
        left = self.total - self.done - self.failed
        width = 30
        filled = int(width * (self.done + self.failed) / max(self.total, 1))
        bar = "#" * filled + "." * (width - filled)
        line = f"{self.title}[{bar}] {self.done} done, {self.failed} failed, {left} left"
        if self.tty:
            self.stream.write("\r" + line)
            self.open = left > 0
            if not self.open:
                self.stream.write("\n")
        elif result is not None:
            state = "cached" if result.cached else ("ok" if result.ok else "FAILED")
            self.stream.write(f"{line}   {result.job.label} {state}\n")
        self.stream.flush()

    def close(self):
        if self.open:
            self.stream.write("\n")
            self.stream.flush()
            self.open = False


def run_pool(jobs, workers, cache=None, follow=None, stream=None, title=""):
    """Runs jobs on a thread pool; follow(result) may return more jobs to run.

    A title names the pool's part of a run that holds more than one pool.

    On SIGINT or SIGTERM the queued jobs are dropped, running ngspice is stopped and
    Interrupted is raised once every worker has returned.
    """
    if shutil.which("ngspice") is None:
        raise RuntimeError("ngspice is not on PATH")
    results = []
    progress = Progress(len(jobs), stream or sys.stderr, title)
    pool = ThreadPoolExecutor(max_workers=max(1, workers))
    try:
        with stop_on_signals():
            pending = {pool.submit(run_job, job, cache) for job in jobs}
            while pending:
                finished, pending = wait(pending, return_when=FIRST_COMPLETED)
                for future in finished:
                    result = future.result()
                    results.append(result)
                    more = (follow(result) or []) if follow is not None else []
                    progress.finish(result, len(more))
                    pending |= {pool.submit(run_job, job, cache) for job in more}

    # queued jobs dropped, running ones stopped or left to end
    except Interrupted as stop:
        pool.shutdown(wait=True, cancel_futures=True)
        progress.close()
        raise Interrupted(stop.number, _halt.stopped, stop.left) from None
    except BaseException:
        pool.shutdown(wait=True, cancel_futures=True)
        progress.close()
        raise
    pool.shutdown(wait=True)
    return results
