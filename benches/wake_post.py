"""Settling and sleep current of a wake run, from wake.txt in $SIGNOFF_DIR and the bench's timeline."""

import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from fusref import measure

TIMELINE = "benches/stimulus/wake.json"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="wake_post", description=__doc__)
    parser.add_argument("--timeline", default=TIMELINE, help="timeline of the wake bench (default %(default)s)")
    args = parser.parse_args(argv)
    try:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise measure.MeasureError("SIGNOFF_DIR", "not set, so there is no run folder to read")
        figures = measure.wake_figures(folder, args.timeline)
    except measure.MeasureError as error:
        print(f"wake_post: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {measure.figure_text(value)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
