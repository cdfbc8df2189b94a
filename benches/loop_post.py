"""Phase margins and DC error of a loop run, from the files the loop deck wrote in $SIGNOFF_DIR."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from fusref import measure

if __name__ == "__main__":
    sys.exit(measure.run_post("loop_post", measure.loop_figures))
