"""Refuses a pending list that names a row already met (design review DR11).

signoff/met lists the keys of rows that have been met, one a line.  A key in
signoff/pending that equals one of them, or matches one through a '*', means
a met row has fallen back to open, which the sign-off verdict alone would
report as OPEN and let pass.
"""

import fnmatch
import re
import sys
from pathlib import Path

KEY = re.compile(r"[A-Za-z0-9_.*/-]+(:[A-Za-z0-9_.*/-]+)+")


class RowsError(ValueError):
    pass


def rows(path, with_reason):
    """The keys of a row file, refusing a missing file or a line it cannot read."""
    path = Path(path)
    if not path.is_file():
        raise RowsError(f"{path}: no such file")
    keys = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        words = text.split(None, 1)
        if not KEY.fullmatch(words[0]):
            raise RowsError(f"{path}:{number}: {words[0]!r} is not a row key")
        if with_reason and len(words) < 2:
            raise RowsError(f"{path}:{number}: row {words[0]} has no reason")
        if not with_reason and len(words) > 1:
            raise RowsError(f"{path}:{number}: a met row is a key alone, not {text!r}")
        keys.append(words[0])
    return keys


def fallen_back(met_path, pending_path):
    """Met rows that the pending list names again."""
    met = rows(met_path, with_reason=False)
    pending = rows(pending_path, with_reason=True)
    return [(m, p) for m in met for p in pending
            if fnmatch.fnmatchcase(m, p) or fnmatch.fnmatchcase(p, m)]


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: python3 -m fusref.met MET PENDING", file=sys.stderr)
        return 2
    try:
        found = fallen_back(*argv)
    except RowsError as error:
        print(f"met rows: error: {error}", file=sys.stderr)
        return 1
    for met, pending in found:
        print(f"met rows: {met} is met but signoff/pending lists it again as {pending}", file=sys.stderr)
    if found:
        return 1
    print(f"met rows: none of the rows in {argv[0]} is pending")
    return 0


if __name__ == "__main__":
    sys.exit(main())
