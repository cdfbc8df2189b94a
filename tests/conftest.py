import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))


@pytest.fixture
def run_fusref(tmp_path):
    """Runs the fusref command line with every view written under tmp_path."""
    from fusref.cli import main

    def run(*words):
        args = list(words) + ["--gds-dir", str(tmp_path / "gds"), "--spice-dir", str(tmp_path / "cells"),
                              "--lef-dir", str(tmp_path / "lef")]
        return main(args)

    run.folder = tmp_path
    return run


@pytest.fixture(scope="module")
def here():
    """The top of the repository as the working folder, where the design file names its paths from."""
    import os

    old = os.getcwd()
    os.chdir(ROOT)
    yield ROOT
    os.chdir(old)


def sized_design(overrides=()):
    """The default design with the switch bank of the sizing result that make writes."""
    from fusref import design as designs, sizing

    design = designs.load("designs/sar10.toml", overrides)
    path = ROOT / "build" / "sizing" / "refbuf.json"
    if not path.is_file():
        pytest.fail(f"{path} is missing: make builds it before the tests run")
    return designs.with_switches(design, sizing.read_result(path, designs.load("designs/sar10.toml"))["bank"])
