"""One ngspice run of a test deck, as the tests that hold the model to ngspice make it."""

import os
import re
import subprocess

import pytest

from fusref import tables

SPICEINIT = "set ngbehavior=hsa\nset num_threads=1\nset ng_nomodcheck\n"


def run_deck(text, folder, names, where, timeout):
    """The one record of `names` that the deck writes to edge.txt; a failed run, a time-out or a garbled
    result fails the test."""
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "edge.cir").write_text(text)
    try:
        done = subprocess.run(["ngspice", "-b", "edge.cir"], cwd=folder, capture_output=True, text=True,
                              timeout=timeout, env=dict(os.environ, OMP_NUM_THREADS="1"))
    except subprocess.TimeoutExpired:
        pytest.fail(f"ngspice at {where}: no result after {timeout} s")
    output = done.stdout + done.stderr
    (folder / "edge.out").write_text(output)
    errors = [line for line in output.splitlines() if re.search(r"\berror\b", line, re.I)]
    if done.returncode != 0 or errors:
        pytest.fail(f"ngspice at {where}: {errors[0] if errors else f'exit status {done.returncode}'}")
    try:
        return tables.read_records(folder / "edge.txt", names, 1)[0]
    except tables.TableError as error:
        pytest.fail(f"ngspice at {where}: {error}")
