import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent / "cases"))
import runner  # noqa: E402


# Python with the klayout module, once the rule scripts' test layouts are
# written into tests/cases
@pytest.fixture(scope="session")
def python():
    python = runner.klayout_python()
    runner.write_cases(python)
    return python
