"""The model's time against ngspice's on the sar bench's conversions at tt, the model's time on a full ramp, and the
sizing's time at every condition of the design."""

import argparse
import json
import subprocess
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from fusref import calibrate, conversion, load, sizing
from fusref import design as designs

CORNER = "tt"


def model_seconds(design, inputs, sizing_path, calibration_path):
    """Processor seconds of the model's set-up at the corner and of its run of the inputs, with the calibrated
    loop, and the errors."""
    data = sizing.read_result(sizing_path, design)
    design = sizing.sized(design, data)
    raw = json.loads(Path(sizing_path).read_text())
    condition = next(c for c in design.conditions if c.name == CORNER)
    started = time.process_time()
    context = sizing.Context(design, temperature_coefficient=False, loads=False, conditions=[condition])
    measured = calibrate.measured_rows(calibration_path, design, [CORNER], raw, copy="unscaled")
    ready = time.process_time()
    errors = sizing.predict(context, data, inputs, [0], measured)[0]
    return ready - started, time.process_time() - ready, errors


def main(argv=None):
    parser = argparse.ArgumentParser(prog="speed", description=__doc__)
    parser.add_argument("--timeline", default="benches/stimulus/sar.json")
    parser.add_argument("--sizing", default=conversion.SIZING)
    parser.add_argument("--calibration", default=conversion.CALIBRATION)
    parser.add_argument("--out", default="build/speed", help="folder of the ngspice run (default %(default)s)")
    args = parser.parse_args(argv)
    timeline = conversion.read_timeline(args.timeline)
    design = designs.load(timeline.design)
    setup, bench_seconds, _ = model_seconds(design, timeline.inputs, args.sizing, args.calibration)
    ramp = load.ramp(design.sizing.ramp_conversions, design.vref)
    _, ramp_seconds, errors = model_seconds(design, ramp, args.sizing, args.calibration)
    started = time.process_time()
    sizing.size(design)
    sizing_seconds = time.process_time() - started
    folder = Path(args.out)
    done = subprocess.run(["signoff", "sim", "signoff/fusref.toml", "sar", "--corner", CORNER, "--samples", "0",
                           "--out", str(folder)], capture_output=True, text=True)
    if done.returncode != 0 or "model_error_pct" not in done.stdout:
        print(done.stdout + done.stderr, file=sys.stderr)
        print("speed: the ngspice run of sar failed", file=sys.stderr)
        return 1
    # ngspice's own time: from the deck that sign-off wrote to the end of its log, one thread
    run = folder / "spec" / "sar" / CORNER
    spice_seconds = (run / "run.log").stat().st_mtime - (run / "run.sp").stat().st_mtime
    count = timeline.inputs.size
    print(f"model, {count} conversions of sar at {CORNER}: {bench_seconds:.2f} s of processor, after "
          f"{setup:.2f} s to set up the corner's loop")
    print(f"ngspice, the same conversions in signoff sim's run: {spice_seconds:.1f} s")
    print(f"ratio of ngspice to the model's run: {spice_seconds / bench_seconds:.0f}, or "
          f"{spice_seconds / (bench_seconds + setup):.0f} with the set-up")
    print(f"model, full ramp of {ramp.size} conversions at {CORNER}: {ramp_seconds:.2f} s of processor, "
          f"worst error {abs(errors).max() * 1e3:.4f} mV")
    rows = len(sizing.law_conditions(design))
    print(f"sizing at every one of the {len(design.conditions)} conditions, {rows} rows under both laws: "
          f"{sizing_seconds:.1f} s of processor")
    return 0


if __name__ == "__main__":
    sys.exit(main())
