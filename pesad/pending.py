# ------------------------------------------------------------------
# pending.py   the list of unmet figures and its accuracy rule
# ------------------------------------------------------------------

import argparse
import re
import sys
from pathlib import Path

ROW = re.compile(r"^(\S+)\s+(\S.*)$")

# Accuracy gates fail when missed; none of them may be excused by a row.
ACCURACY = ("pesad:reference", "pesad:arcs", "miss:reference", "miss:unseen", "miss:paths")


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


def accuracy_rows(rows):
    return [row for row in rows if row[1].startswith(ACCURACY)]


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
    for number, key, _ in offending:
        print(f"pesad: {path}:{number}: accuracy check '{key}' stands on the pending list",
              file=sys.stderr)
    return 1 if offending else 0
