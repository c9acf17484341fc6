import sys
import tomllib
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import corner_config  # noqa: E402

LIMITS = """
kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 3.0
temp = -40
res = "wcs"

[[spec]]
name = "f3db_low"
figure = "ac.f3db_low_khz"
min = 70
max = 135

[[spec]]
name = "f3db_low_mismatch"
figure = "ac.f3db_low_khz"
min = 70
samples = 20
"""

CONFIG = """
include = "limits.toml"

[library]
cells = ["thicap_gm"]

[[bench]]
name = "ac"
deck = "benches/ac.sp"

[[bench]]
name = "thd"
deck = "benches/thd.sp"

[[bench]]
name = "model"
command = "python3 model/bench.py"

[[spec]]
name = "thd_low_dc_plus"
figure = "thd.thd_low_dbc"
max = -40
at = {dc_in = 0.1}

[[spec]]
name = "thd_cold"
figure = "thd.thd_low_dbc"
max = -40
corners = ["ss_cold"]
reason = "only cold"

[[fault]]
patch = "tests/faults/example.patch"
fails = "spec:f3db_low"
"""


@pytest.fixture
def project(tmp_path, monkeypatch):
    (tmp_path / "limits.toml").write_text(LIMITS)
    (tmp_path / "thicap.toml").write_text(CONFIG)
    monkeypatch.chdir(tmp_path)
    return tmp_path


def run(argv):
    return corner_config.main(["corner_config.py", *argv])


# KNOWN ANSWER

def test_rows_at_one_corner(project):
    assert run(["thicap.toml", "--corner", "tt", "--bench", "ac", "thd", "--out", "out.toml"]) == 0
    config = tomllib.loads((project / "out.toml").read_text())
    assert config["name"] == "thicap"
    assert config["kind"] == "models"
    assert "include" not in config and "fault" not in config
    assert [corner["name"] for corner in config["corner"]] == ["tt"]
    assert [bench["name"] for bench in config["bench"]] == ["ac", "thd"]
    assert [row["name"] for row in config["spec"]] == ["f3db_low", "thd_low_dc_plus"]
    assert config["spec"][1]["at"] == {"dc_in": 0.1}
    assert config["library"]["cells"] == ["thicap_gm"]


def test_row_of_other_corner_kept_there(project):
    assert run(["thicap.toml", "--corner", "ss_cold", "--bench", "thd", "--out", "out.toml"]) == 0
    config = tomllib.loads((project / "out.toml").read_text())
    assert config["corner"][0]["res"] == "wcs"
    assert [row["name"] for row in config["spec"]] == ["thd_low_dc_plus", "thd_cold"]


# FAILURES

@pytest.mark.parametrize("argv", [
    ["--corner", "ff_hot", "--bench", "ac"],
    ["--corner", "tt", "--bench", "ac", "dcsweep"],
    ["--corner", "tt", "--bench", "model"],
])
def test_unknown_corner_bench_or_no_row_fails(project, argv):
    assert run(["thicap.toml", *argv, "--out", "out.toml"]) != 0
    assert not (project / "out.toml").exists()


@pytest.mark.parametrize("text", ["", "include = \"missing.toml\"\n", "[[corner]\nname = \"tt\"\n"])
def test_missing_or_garbled_config_fails(project, text):
    (project / "thicap.toml").write_text(text)
    assert run(["thicap.toml", "--corner", "tt", "--bench", "ac", "--out", "out.toml"]) != 0
    assert not (project / "out.toml").exists()
