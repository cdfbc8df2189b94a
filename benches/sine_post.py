"""Reference error, model agreement and SFDR of a sine run, from sine.txt in $SIGNOFF_DIR and the bench's
timeline."""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from fusref import conversion, measure

TIMELINE = "benches/stimulus/sine.json"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="sine_post", description=__doc__)
    parser.add_argument("--timeline", default=TIMELINE, help="timeline of the sine bench (default %(default)s)")
    args = parser.parse_args(argv)
    return measure.run_post("sine_post", conversion.figures, (args.timeline, "sine"))


if __name__ == "__main__":
    sys.exit(main())
