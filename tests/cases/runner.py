import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

import pytest

CASES = Path(__file__).resolve().parent
ROOT = CASES.parents[1]
RULES = ROOT / "layout" / "rules"
FIGURE = re.compile(r"([a-z_][a-z0-9_]*) = (-?[0-9.]+)")


@dataclass
class Outcome:
    code: int
    figures: dict
    stdout: str
    stderr: str


def klayout_python():
    """The Python named by KLAYOUT_PYTHON, or else PYTHON_EXE, that imports klayout."""
    tried = []
    for variable in ("KLAYOUT_PYTHON", "PYTHON_EXE"):
        python = os.environ.get(variable)
        if not python:
            continue
        done = subprocess.run([python, "-c", "import klayout.db"], capture_output=True, text=True)
        if done.returncode == 0:
            return python
        tried.append(f"{variable}={python}")
    pytest.fail("no Python with the klayout module: set KLAYOUT_PYTHON or PYTHON_EXE"
                + (f" (tried {', '.join(tried)})" if tried else ""))


def write_cases(python):
    done = subprocess.run([python, str(CASES / "write_rule_cases.py"), str(CASES)], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr


def measure(python, script, gds, *options):
    done = subprocess.run([python, str(RULES / script), str(gds), *map(str, options)],
                          capture_output=True, text=True, cwd=ROOT)
    figures = {}
    for line in done.stdout.splitlines():
        match = FIGURE.fullmatch(line.strip())
        assert match, f"{script} printed a line that is not 'name = number': {line!r}"
        assert match[1] not in figures, f"{script} printed {match[1]} twice"
        figures[match[1]] = float(match[2])
    return Outcome(done.returncode, figures, done.stdout, done.stderr)


def measure_with_netlist(python, script, gds, folder, subcircuit, *options):
    """measure() with --netlist, a netlist in folder that defines only subcircuit."""
    netlist = Path(folder) / "cells.spice"
    netlist.write_text(f"* cells\n.subckt {subcircuit} a b\n.ends\n")
    return measure(python, script, gds, *options, "--netlist", netlist)
