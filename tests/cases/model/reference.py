"""Writes the model's errors on the full ramp at tt, with the tables' loop of a fixed candidate, as JSON."""

import dataclasses
import json
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[3]))

from fusref import buffer as circuit
from fusref import design as designs
from fusref import load, sizing

CHOICES = {"decap": 7.663401399733304e-11, "quiescent": 2.5e-05, "tail": 2.480403778614833e-05,
           "width": 17.689035907373196, "resistance": 38382.19833104682}


def up(width):
    return math.ceil(round(width * 100, 6)) / 100


def provisional_bank():
    """The switch bank of the design file at that commit, by its rule: the reference pfet of bit k
    max(0.42, 0.1155 * 2**k) um, the ground nfet a quarter and each input device half of it, at least 0.42 um, all
    at L 0.15 um with one finger for each 5 um."""
    bank = {}
    for k in range(11):
        reference = up(max(0.42, 0.1155 * 2 ** (0 if k == 10 else k)))

        def part(kind, width):
            return designs.Device(designs.DEVICES[kind], width, 0.15, math.ceil(width / 5 - 1e-9))

        bank["bt" if k == 10 else f"b{k}"] = designs.Switch(
            reference=None if k == 10 else part("reference", reference),
            ground=part("ground", up(max(0.42, reference / 4))),
            input_nfet=part("input_nfet", up(max(0.42, reference / 2))),
            input_pfet=part("input_pfet", up(max(0.42, reference / 2))))
    return bank


class Before(designs.Design):
    """The design as that commit's load saw it, without the switches' drains on the plates."""

    @property
    def plate_ground_farad(self):
        return self.bottom_ground_farad


def errors(condition="tt"):
    design = designs.with_switches(designs.load("designs/sar10.toml"), provisional_bank())
    design = Before(**{field.name: getattr(design, field.name) for field in dataclasses.fields(design)})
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
