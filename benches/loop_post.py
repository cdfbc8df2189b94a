"""Phase margins and DC error of a loop run, from the files the loop deck wrote in $SIGNOFF_DIR."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from fusref import measure


def main():
    try:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise measure.MeasureError("SIGNOFF_DIR", "not set, so there is no run folder to read")
        figures = measure.loop_figures(folder)
    except measure.MeasureError as error:
        print(f"loop_post: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {measure.figure_text(value)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
