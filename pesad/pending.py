# ------------------------------------------------------------------
# pending.py   the list of unmet figures and its accuracy rule
# ------------------------------------------------------------------

import argparse
import re
import sys
from pathlib import Path

ROW = re.compile(r"^(\S+)\s+(\S.*)$")

# Accuracy gates fail when missed; none of them may be excused by a row.
ACCURACY = ("pesad:reference", "pesad:arcs", "miss:reference", "miss:paths")

# An effort row names one missed fit with its measured error, as pesad effort writes it.
# A wildcard key or a reason without that figure would excuse the unseen-point gate.
EFFORT = "effort:"
MEASURED = re.compile(r"worst unseen error [+-]\d+\.\d\d+ ps \([+-]\d+\.\d+ %\)")


class PendingError(Exception):
    pass


def read_rows(path):
    path = Path(path)
    if not path.is_file():
        raise PendingError(f"{path}: pending list not found")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        match = ROW.match(line)
        if not match:
            raise PendingError(f"{path}:{number}: a row needs a key and a reason: '{line}'")
        key, reason = match.groups()
        if key.count(":") < 1:
            raise PendingError(f"{path}:{number}: key '{key}' has no NAME:CHECK form")
        rows.append((number, key, reason.strip()))
    return rows


def excuse(key, reason):
    """Why a row excuses an accuracy gate rather than naming a miss, or '' when it does not."""
    if key.startswith(ACCURACY):
        return f"accuracy check '{key}' stands on the pending list"
    if key.startswith(EFFORT) and "*" in key:
        return f"effort row '{key}' has a wildcard, so it names no single missed fit"
    if key.startswith(EFFORT) and not MEASURED.search(reason):
        return (f"effort row '{key}' gives no measured error in the form "
                f"'worst unseen error +N.NN ps (+N.N %)'")
    return ""


def accuracy_rows(rows):
    return [row for row in rows if excuse(row[1], row[2])]


def main_pending(argv):
    parser = argparse.ArgumentParser(prog="pesad pending",
                                     description="Print the list of unmet figures and fail "
                                     "when an accuracy check stands on it.")
    parser.add_argument("path", nargs="?", default="signoff/pending", metavar="FILE",
                        help="pending list (default %(default)s)")
    path = parser.parse_args(argv).path
    try:
        rows = read_rows(path)
    except PendingError as error:
        print(f"pesad: {error}", file=sys.stderr)
        return 2
    print(f"{path}: {len(rows)} rows")
    for _, key, reason in rows:
        print(f"  {key:<52} {reason}")
    offending = accuracy_rows(rows)
    for number, key, reason in offending:
        print(f"pesad: {path}:{number}: {excuse(key, reason)}", file=sys.stderr)
    return 1 if offending else 0
