"""Writes the model's errors on the full ramp at tt, with the tables' loop of a fixed candidate, as JSON."""

import json
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[3]))

from fusref import buffer as circuit
from fusref import design as designs
from fusref import load, sizing

CHOICES = {"decap": 7.663401399733304e-11, "quiescent": 2.5e-05, "tail": 2.480403778614833e-05,
           "width": 17.689035907373196, "resistance": 38382.19833104682}


def errors(condition="tt"):
    design = designs.load("designs/sar10.toml")
    chosen = [c for c in design.conditions if c.name == condition]
    context = sizing.Context(design, loads=False, conditions=chosen)
    data = {"choices": circuit.Choices(**CHOICES)}
    return sizing.predict(context, data, load.ramp(design.sizing.ramp_conversions, design.vref), [0])[0]


if __name__ == "__main__":
    values = errors()
    place = int(abs(values).argmax())
    print(json.dumps({"written_by": sys.argv[1] if len(sys.argv) > 1 else "python3 tests/cases/model/reference.py",
                      "condition": "tt", "choices": CHOICES, "conversions": int(values.shape[0]),
                      "worst_v": float(values.flat[place]), "worst_at": [place // values.shape[1], place % values.shape[1]],
                      "note": "the worst error of the ramp, which the vectorised model must keep"}, indent=1))
