"""The sar deck's tolerances against ten times tighter ones, on its first conversions at ff_hot.

At ff_hot the whole error is about 130 uV, so this is where the solver's
tolerances weigh most.  The run takes the committed schematics and the
compiler's cdac10 without its extracted parasitics, which the tolerances do
not bear on, and the first four conversions of the bench, whose worst edge
is that of the whole run.
"""

import json
import os
import re
import subprocess

import pytest

from fusref import calibrate, conversion
from fusref import design as designs

CORNER = "ff_hot"
CONVERSIONS = 4
STOP = 5e-6
TIMEOUT = 600
OPTIONS = re.compile(r"^\.options reltol=(\S+) vntol=(\S+) (.*)$", re.M)
# one move of a figure that a tenth of the tolerances may make, relative
LIMIT = 0.05


def deck(root, condition, reltol, vntol):
    """The sar deck as the bench has it, with its tolerances scaled, its stop at STOP and the models, cells and
    temperature of the condition in place of what sign-off supplies."""
    text = (root / "benches" / "sar.sp").read_text()
    found = OPTIONS.search(text)
    assert found, "the sar deck has no .options line of reltol and vntol"
    text = OPTIONS.sub(f".options reltol={reltol:g} vntol={vntol:g} {found.group(3)}", text)
    text = text.replace("$ROOT", str(root))
    assert "tran 1n 25u" in text, "the sar deck's stop is not 25 us"
    text = text.replace("tran 1n 25u", f"tran 1n {STOP * 1e6:g}u")
    text = text.replace(".param vdd=1.8", f".param vdd={condition.vdd:g}")
    header = calibrate.model_header(condition.process, condition.passives)
    cells = [f'.include "{root / "cells" / name}.spice"' for name in ("refbuf", "cdac10_sw", "cdac10", "decap",
                                                                      "mim_unit")]
    title, rest = text.split("\n", 1)
    return "\n".join([title] + header + cells + [f".temp {condition.temp:g}", rest])


def first_conversions(root, folder):
    """The sar timeline cut to its first conversions."""
    data = json.loads((root / "benches" / "stimulus" / "sar.json").read_text())
    data["decisions"] = data["decisions"][:CONVERSIONS * 10]
    data["conversions"] = data["conversions"][:CONVERSIONS]
    data["converting"] = [data["converting"][0], data["converting"][0] + CONVERSIONS * data["conversion_period"]]
    path = folder / "sar.json"
    path.write_text(json.dumps(data))
    return path


def run(root, folder, condition, reltol, vntol):
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\n")
    (folder / "sar.cir").write_text(deck(root, condition, reltol, vntol))
    try:
        done = subprocess.run(["ngspice", "-b", "sar.cir"], cwd=folder, capture_output=True, text=True,
                              timeout=TIMEOUT, env=dict(os.environ, OMP_NUM_THREADS="1"))
    except subprocess.TimeoutExpired:
        pytest.fail(f"ngspice at reltol {reltol:g}: no result after {TIMEOUT} s")
    (folder / "sar.out").write_text(done.stdout + done.stderr)
    errors = [line for line in (done.stdout + done.stderr).splitlines() if re.search(r"\berror\b", line, re.I)]
    if done.returncode != 0 or errors:
        pytest.fail(f"ngspice at reltol {reltol:g}: {errors[0] if errors else f'exit status {done.returncode}'}")
    return conversion.figures(folder, first_conversions(root, folder), "sar", CORNER)


def test_tighter_tolerances_move_no_figure(here, tmp_path):
    design = designs.load("designs/sar10.toml")
    condition = next(c for c in design.conditions if c.name == CORNER)
    text = (here / "benches" / "sar.sp").read_text()
    reltol, vntol = (float(value) for value in OPTIONS.search(text).group(1, 2))
    plain = run(here, tmp_path / "plain", condition, reltol, vntol)
    tight = run(here, tmp_path / "tight", condition, reltol / 10, vntol / 10)
    # model_error_pct sits near 0 where the model agrees, so its move is taken against the row's limit
    scales = {"ref_error_mv": abs(tight["ref_error_mv"]), "active_ua": abs(tight["active_ua"]),
              "model_error_pct": design.limits["model_agreement"][1]}
    for name, scale in scales.items():
        move = abs(plain[name] - tight[name]) / scale
        assert move < LIMIT, f"{name} reads {plain[name]:.6g} at the deck's tolerances, {tight[name]:.6g} at a tenth"
    # the figures are those of the run, not of a run that stopped early
    assert plain["ref_error_mv"] > 0.05
