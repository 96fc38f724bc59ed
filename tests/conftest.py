import os

import pytest


@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    """Puts a shell script named ngspice first on PATH. It names itself ngspice-45 when asked."""

    def install(body, version="echo '** ngspice-45 : Circuit level simulation program'"):
        folder = tmp_path / "bin"
        folder.mkdir(exist_ok=True)
        program = folder / "ngspice"
        program.write_text(f'#!/bin/sh\nif [ "$1" = "--version" ]; then {version}; exit 0; fi\n{body}')
        program.chmod(0o755)
        monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")

    return install
