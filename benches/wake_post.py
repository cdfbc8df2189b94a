"""Settling and currents of a wake run, from wake.txt in $SIGNOFF_DIR and the bench's timeline."""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from fusref import measure

TIMELINE = "benches/stimulus/wake.json"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="wake_post", description=__doc__)
    parser.add_argument("--timeline", default=TIMELINE, help="timeline of the wake bench (default %(default)s)")
    args = parser.parse_args(argv)
    return measure.run_post("wake_post", measure.wake_figures, (args.timeline,))


if __name__ == "__main__":
    sys.exit(main())
