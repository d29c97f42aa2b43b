# ------------------------------------------------------------------
# standin.py   stand-in for ngspice in job-control tests
# ------------------------------------------------------------------

import re
from pathlib import Path

MEASURE = re.compile(r"^\s*meas\s+tran\s+(\w+)\s", re.MULTILINE)
WINDOW = re.compile(r"^\s*meas\s+tran\s+(\w+)\s.*\bfrom=(\S+)\s+to=(\S+)", re.MULTILINE)
PRINTED = re.compile(r"^\s*print\s+(\w+)\s*$", re.MULTILINE)
SOURCE = re.compile(r"^\s*alter\s+@v_(\w+)\[pwl\]\s*=\s*\[([^\]]*)\]")
RAMP = re.compile(r"^\s*meas\s+tran\s+(\w+_i\d*)\s+trig\s+v\((\w+)\)")

# figures by name ending, so that every probe check passes
VALUES = (("_qr",   -2e-15),
          ("_qf",    2e-15),
          ("_q1",   -3e-15),
          ("_q2",   -3e-15),
          ("_lim0", 40e-15),
          ("_lim1", 40e-15),
          ("_d1",   0.1e-9),
          ("_d2",   0.1e-9),
          ("_t1",   1.5e-9),
          ("_t2",   1.5e-9),
          ("_d",    0.1e-9),
          ("_t",    0.1e-9))
LEAKAGE = 1e-6

# what ngspice 45 printed for a21oi_1 A1&A2&B1 at ff_n55C_1v95 with gmin 1e-15
UNFOUND = ["Note: Starting dynamic gmin stepping",
           "Warning: Dynamic gmin stepping failed",
           "Note: Starting true gmin stepping",
           "Warning: True gmin stepping failed",
           "Note: Starting source stepping",
           "Warning: source stepping failed",
           "Note: Transient op started",
           "Note: Transient op finished successfully"]


def input_slews(deck):
    """20 % to 80 % time of every input ramp measure, from the vector set before it."""
    vectors = {}
    slews = {}
    for line in deck.splitlines():
        source = SOURCE.match(line)
        if source:
            vectors[source.group(1)] = [float(word) for word in source.group(2).split()]
            continue
        ramp = RAMP.match(line)
        if ramp:
            times = vectors[ramp.group(2)][0::2]
            slews[ramp.group(1)] = 0.6 * (times[-1] - times[-2])
    return slews


def value(name):
    if name.startswith("lk_"):
        return LEAKAGE
    for ending, figure in VALUES:
        if name.endswith(ending):
            return figure
    raise KeyError(f"stand-in has no figure for '{name}'")


class StandIn:
    """Answers every measure of a deck as ngspice prints it, with fixed figures and the
    input ramps that the deck sets.

    A job chosen by (corner, cell, phase) aborts its last transient on each of its first
    runs, as ngspice 45 does: it exits 0, and the last measure fails. A job chosen with
    no_operating_point finds no operating point on its first runs, as ngspice 45 does at
    the cold corners: the stepping fails, a transient op stands in and every value is
    printed all the same.
    `figures` overrides single values by name, and `kinds` by name in the jobs of one
    cell and job kind, keyed (cell, kind), so that main and main_fine can differ.
    """

    def __init__(self):
        self.aborts = {}
        self.unfound = {}
        self.figures = {}
        self.kinds = {}
        self.runs = []

    def fail(self, corner, cell, phase, times=2):
        self.aborts[(corner, cell, phase)] = times

    def no_operating_point(self, corner, cell, phase, times=2):
        self.unfound[(corner, cell, phase)] = times

    def __call__(self, folder, deck):
        folder = Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "deck.sp").write_text(deck)
        # build/runs/CORNER/CELL/PHASE, where a main phase is main/OUTPUT/STATE
        parts = folder.parts
        first = len(parts) - parts[::-1].index("runs") if "runs" in parts else len(parts) - 3
        corner, cell, *phase = parts[first:]
        phase = "/".join(phase)
        self.runs.append((corner, cell, phase))
        windows = {name: (float(start), float(stop)) for name, start, stop in WINDOW.findall(deck)}
        names = MEASURE.findall(deck) + PRINTED.findall(deck)
        slews = input_slews(deck)
        figures = {**self.figures, **self.kinds.get((cell, phase.split("/")[0]), {})}

        lines = ["Using SPARSE 1.3 as Direct Linear Solver"]
        left = self.aborts.get((corner, cell, phase), 0)
        if left:
            self.aborts[(corner, cell, phase)] = left - 1
            lines += ["doAnalyses: TRAN:  Timestep too small; time = 1.2e-09, timestep = 1.25e-24",
                      "tran simulation(s) aborted"]
            names = names[:-1]
        left = self.unfound.get((corner, cell, phase), 0)
        if left:
            self.unfound[(corner, cell, phase)] = left - 1
            lines += UNFOUND
        for name in names:
            figure = figures.get(name, slews[name] if name in slews else value(name))
            line = f"{name:<20}=  {figure:e}"
            if name in windows:
                line += f" from=  {windows[name][0]:e} to=  {windows[name][1]:e}"
            lines.append(line)
        text = "\n".join(lines) + "\n"
        (folder / "ngspice.log").write_text(text)
        return 0, text, 0.01
