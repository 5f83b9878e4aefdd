"""Shared test helpers"""

import os
import pathlib
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
SCRIPTS = ROOT / "scripts"
sys.path.insert(0, str(SCRIPTS))


def write_table(path, names, columns):
    """Write columns under a header line, as ngspice wrdata does."""
    rows = np.column_stack(columns)
    lines = [" " + "  ".join(f"{name:<16}" for name in names)]
    lines += [" " + "  ".join(f"{value: .10e}" for value in row) for row in rows]
    pathlib.Path(path).write_text("\n".join(lines) + "\n")


def figures(stdout):
    """Return the "name = number" lines of a script's output as a dict."""
    values = {}
    for line in stdout.splitlines():
        name, equals, number = line.partition(" = ")
        if equals:
            values[name.strip()] = float(number)
    return values


class Script:
    def __init__(self, folder):
        self.folder = folder

    def __call__(self, name, *args):
        """Run scripts/NAME.py from the project root with SIGNOFF_DIR set to the test's folder."""
        environment = dict(os.environ, SIGNOFF_DIR=str(self.folder), OPENBLAS_NUM_THREADS="1", OMP_NUM_THREADS="1")
        return subprocess.run([sys.executable, str(SCRIPTS / f"{name}.py"), *map(str, args)],
                              cwd=ROOT, env=environment, capture_output=True, text=True, timeout=60)


@pytest.fixture
def script(tmp_path):
    return Script(tmp_path)


@pytest.fixture
def command_bench(tmp_path, monkeypatch):
    """A run folder with the environment that signoff gives a command bench."""
    for name, value in (("SIGNOFF_DIR", tmp_path), ("SIGNOFF_HEADER", "/run/header.spice"),
                        ("SIGNOFF_NETLIST", "/run/cells.spice")):
        monkeypatch.setenv(name, str(value))
    return tmp_path


def assert_failed(result, *words):
    """Check a clean failure: non-zero exit, no figure, and a one-line message naming the cause."""
    assert result.returncode != 0
    assert not figures(result.stdout), result.stdout
    message = result.stderr.strip()
    assert message and len(message.splitlines()) == 1, message
    assert "Traceback" not in result.stderr
    for word in words:
        assert word in message, message
