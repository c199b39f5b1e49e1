"""Shared test fixtures"""

import os
import stat

import pytest

from whitefloor import spice


@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    """Return a function that puts a stand-in ngspice on the PATH and a stand-in kit under PDK_ROOT."""

    def put(script):
        bin_dir = tmp_path / "bin"
        bin_dir.mkdir(exist_ok=True)
        program = bin_dir / "ngspice"
        program.write_text("#!/bin/sh\n" + script)
        program.chmod(program.stat().st_mode | stat.S_IEXEC)
        monkeypatch.setenv("PATH", f"{bin_dir}{os.pathsep}{os.environ['PATH']}")
        models = tmp_path / "pdk" / spice.MODELS
        models.parent.mkdir(parents=True, exist_ok=True)
        models.write_text("* stand-in\n")
        monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))

    return put


@pytest.fixture(scope="session")
def built_tables():
    """Return the tables that make tables wrote, read once for every test that needs them."""
    from whitefloor.tables import build
    from whitefloor.tables.lookup import Tables

    print("reading build/tables", flush=True)
    return Tables(build.DEFAULT_FOLDER)
