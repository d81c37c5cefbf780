import os

import pytest


@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    """Puts a shell script named ngspice first on PATH."""
    def install(body):
        tools = tmp_path / "tools"
        tools.mkdir()
        fake = tools / "ngspice"
        fake.write_text(f"#!/bin/sh\n{body}\n")
        fake.chmod(0o755)
        monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")
    return install
