"""Reference error, model agreement and the bench's own figures of a sar or sine run, from the record in
$SIGNOFF_DIR and the bench's timeline."""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from fusref import conversion, measure


def main(argv=None):
    parser = argparse.ArgumentParser(prog="conversion_post", description=__doc__)
    parser.add_argument("--bench", required=True, choices=("sar", "sine"), help="the converting bench of the run")
    parser.add_argument("--timeline", help="timeline of the bench (default benches/stimulus/BENCH.json)")
    args = parser.parse_args(argv)
    timeline = args.timeline or f"benches/stimulus/{args.bench}.json"
    return measure.run_post(f"{args.bench}_post", conversion.figures, (timeline, args.bench))


if __name__ == "__main__":
    sys.exit(main())
