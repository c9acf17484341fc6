import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import zsettle  # noqa: E402


def write_table(path, time, **columns):
    names = ["time", *columns]
    rows = [" ".join(names)]
    for index, t in enumerate(time):
        rows.append(" ".join(f"{value:.12e}" for value in [t, *(column[index] for column in columns.values())]))
    path.write_text("\n".join(rows) + "\n")


def run(tmp_path, monkeypatch, capsys, argv):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    code = zsettle.main(argv)
    figures = {}
    for line in capsys.readouterr().out.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = value
    return code, figures


# KNOWN ANSWERS

def test_exponential_settling(tmp_path, monkeypatch, capsys):
    # 100 mV decaying with a 100 us time constant from 1 ms reaches 10 mV
    # after ln(10) time constants, 230.3 us.
    time = np.linspace(0, 3e-3, 30001)
    error = np.where(time < 1e-3, 0.0, 100.0 * np.exp(-(time - 1e-3) / 100e-6))
    write_table(tmp_path / "z.txt", time, e=error)
    code, figures = run(tmp_path, monkeypatch, capsys, ["z.txt", "--settle", "t_us:e:1e-3:3e-3"])
    assert code == 0
    assert float(figures["t_us"]) == pytest.approx(230.26, abs=0.5)


def test_negative_error_counts(tmp_path, monkeypatch, capsys):
    time = np.linspace(0, 3e-3, 30001)
    error = np.where(time < 1e-3, 0.0, -100.0 * np.exp(-(time - 1e-3) / 200e-6))
    write_table(tmp_path / "z.txt", time, e=error)
    code, figures = run(tmp_path, monkeypatch, capsys, ["z.txt", "--settle", "t_us:e:1e-3:3e-3"])
    assert code == 0
    assert float(figures["t_us"]) == pytest.approx(460.5, abs=1.0)


def test_never_outside_is_zero(tmp_path, monkeypatch, capsys):
    time = np.linspace(0, 1e-3, 1001)
    write_table(tmp_path / "z.txt", time, e=5.0 * np.sin(2e4 * time))
    code, figures = run(tmp_path, monkeypatch, capsys, ["z.txt", "--settle", "t_us:e:0:1e-3"])
    assert code == 0
    assert float(figures["t_us"]) == 0


def test_peak_takes_magnitude(tmp_path, monkeypatch, capsys):
    time = np.linspace(0, 1e-3, 1001)
    error = np.zeros_like(time)
    error[300] = 12.0
    error[600] = -21.0
    write_table(tmp_path / "z.txt", time, e=error)
    code, figures = run(tmp_path, monkeypatch, capsys, ["z.txt", "--peak", "p_mv:e:1e-4:1e-3"])
    assert code == 0
    assert float(figures["p_mv"]) == pytest.approx(21.0)


def test_peak_ignores_samples_before_window(tmp_path, monkeypatch, capsys):
    time = np.linspace(0, 1e-3, 1001)
    error = np.zeros_like(time)
    error[10] = 50.0
    error[500] = 3.0
    write_table(tmp_path / "z.txt", time, e=error)
    code, figures = run(tmp_path, monkeypatch, capsys, ["z.txt", "--peak", "p_mv:e:1e-4:1e-3"])
    assert code == 0
    assert float(figures["p_mv"]) == pytest.approx(3.0)


# TIME IN EACH BAND BEFORE SETTLING

def test_bands_of_exponential(tmp_path, monkeypatch, capsys):
    # 400 mV decaying with a 100 us time constant spends ln 2 time constants
    # above 200 mV, ln 2 between 200 and 100 mV and ln 10 below 100 mV before
    # it reaches 10 mV: 69.3, 69.3 and 230.3 us.
    time = np.linspace(0, 1e-3, 10001)
    error = 400.0 * np.exp(-time / 100e-6)
    write_table(tmp_path / "z.txt", time, e=error)
    code, figures = run(tmp_path, monkeypatch, capsys, ["z.txt", "--settle", "t_us:e:0:1e-3", "--bands", "b:e:0:1e-3"])
    assert code == 0
    assert float(figures["b_above200_us"]) == pytest.approx(69.31, abs=0.2)
    assert float(figures["b_mid_us"]) == pytest.approx(69.31, abs=0.2)
    assert float(figures["b_below100_us"]) == pytest.approx(230.26, abs=0.2)
    total = sum(float(figures[name]) for name in ("b_above200_us", "b_mid_us", "b_below100_us"))
    assert total == pytest.approx(float(figures["t_us"]), abs=0.01)


def test_bands_of_negative_ramp(tmp_path, monkeypatch, capsys):
    # A ramp from -300 mV to 0 in 300 us: 100 us in each band less the last
    # 10 us, which lie inside the settling band.
    time = np.linspace(0, 1e-3, 1001)
    error = np.minimum(-300.0 + 1e6 * time, 0.0)
    write_table(tmp_path / "z.txt", time, e=error)
    code, figures = run(tmp_path, monkeypatch, capsys, ["z.txt", "--bands", "b:e:0:1e-3"])
    assert code == 0
    assert float(figures["b_above200_us"]) == pytest.approx(100.0, abs=0.01)
    assert float(figures["b_mid_us"]) == pytest.approx(100.0, abs=0.01)
    assert float(figures["b_below100_us"]) == pytest.approx(90.0, abs=0.01)


def test_bands_split_at_crossings(tmp_path, monkeypatch, capsys):
    # A swing from +250 to -250 mV and back, sampled only at its corners, so
    # that every edge is crossed inside a segment. Above 200 mV: 0 to 45 us
    # and 245 to 340 us. Between: 45 to 95, 195 to 245 and 340 to 440 us.
    # Below 100 mV: 95 to 195 us and 440 us until it settles at 530 us.
    time = np.concatenate([[0, 20e-6, 270e-6, 290e-6, 540e-6], np.linspace(560e-6, 1e-3, 23)])
    error = np.interp(time, [0, 20e-6, 270e-6, 290e-6, 540e-6, 1e-3], [250, 250, -250, -250, 0, 0])
    write_table(tmp_path / "z.txt", time, e=error)
    code, figures = run(tmp_path, monkeypatch, capsys, ["z.txt", "--settle", "t_us:e:0:1e-3", "--bands", "b:e:0:1e-3"])
    assert code == 0
    assert float(figures["t_us"]) == pytest.approx(530.0, abs=0.01)
    assert float(figures["b_above200_us"]) == pytest.approx(140.0, abs=0.01)
    assert float(figures["b_mid_us"]) == pytest.approx(200.0, abs=0.01)
    assert float(figures["b_below100_us"]) == pytest.approx(190.0, abs=0.01)

# WORST OF TWO, IN BOTH ORDERS

@pytest.mark.parametrize("first, second", [(50e-6, 120e-6), (120e-6, 50e-6)])
def test_worst_of_two_toggles(tmp_path, monkeypatch, capsys, first, second):
    time = np.linspace(0, 1e-3, 10001)
    error = np.zeros_like(time)
    error[(time >= 100e-6) & (time < 100e-6 + first)] = 30.0
    error[(time >= 500e-6) & (time < 500e-6 + second)] = -30.0
    write_table(tmp_path / "z.txt", time, e=error)
    code, figures = run(tmp_path, monkeypatch, capsys, [
        "z.txt", "--settle", "a_us:e:100e-6:450e-6", "--settle", "b_us:e:500e-6:1e-3",
        "--worst", "w_us=a_us,b_us"])
    assert code == 0
    assert float(figures["a_us"]) == pytest.approx(first * 1e6, abs=0.2)
    assert float(figures["b_us"]) == pytest.approx(second * 1e6, abs=0.2)
    assert float(figures["w_us"]) == pytest.approx(120.0, abs=0.2)


# INPUTS THAT MUST FAIL

def test_unsettled_window_fails(tmp_path, monkeypatch, capsys):
    time = np.linspace(0, 1e-3, 1001)
    write_table(tmp_path / "z.txt", time, e=np.full_like(time, 15.0))
    code, figures = run(tmp_path, monkeypatch, capsys, ["z.txt", "--settle", "t_us:e:0:1e-3"])
    assert code == 1
    assert "t_us" not in figures


def test_missing_file_fails(tmp_path, monkeypatch, capsys):
    code, figures = run(tmp_path, monkeypatch, capsys, ["absent.txt", "--peak", "p_mv:e:0:1e-3"])
    assert code == 1
    assert "zsettle_error" in figures


def test_garbled_file_fails(tmp_path, monkeypatch, capsys):
    (tmp_path / "z.txt").write_text("time e\n" + "0.0 1.0\n" * 5 + "1e-5 nonsense\n" + "2e-5 1.0\n" * 30)
    code, figures = run(tmp_path, monkeypatch, capsys, ["z.txt", "--peak", "p_mv:e:0:1e-5"])
    assert code == 1
    assert "not a number" in figures["zsettle_error"]


def test_repeated_time_fails(tmp_path, monkeypatch, capsys):
    time = np.linspace(0, 1e-3, 101)
    time[50] = time[49]
    write_table(tmp_path / "z.txt", time, e=np.zeros_like(time))
    code, figures = run(tmp_path, monkeypatch, capsys, ["z.txt", "--peak", "p_mv:e:0:1e-3"])
    assert code == 1
    assert "time not increasing" in figures["zsettle_error"]


def test_missing_column_fails(tmp_path, monkeypatch, capsys):
    time = np.linspace(0, 1e-3, 101)
    write_table(tmp_path / "z.txt", time, e=np.zeros_like(time))
    code, figures = run(tmp_path, monkeypatch, capsys, ["z.txt", "--peak", "p_mv:other:0:1e-3"])
    assert code == 1
    assert "no column other" in figures["zsettle_error"]


def test_window_outside_run_fails(tmp_path, monkeypatch, capsys):
    time = np.linspace(0, 1e-3, 101)
    write_table(tmp_path / "z.txt", time, e=np.zeros_like(time))
    code, figures = run(tmp_path, monkeypatch, capsys, ["z.txt", "--peak", "p_mv:e:0:2e-3"])
    assert code == 1
    assert "outside the run" in figures["zsettle_error"]


def test_bands_garbled_edges_fail(tmp_path, monkeypatch, capsys):
    time = np.linspace(0, 1e-3, 101)
    write_table(tmp_path / "z.txt", time, e=np.zeros_like(time))
    for edges in ("200,100", "100", "a,b", "0,100"):
        code, figures = run(tmp_path, monkeypatch, capsys,
                            ["z.txt", "--bands", "b:e:0:1e-3", "--band-edges", edges])
        assert code == 1
        assert "b_mid_us" not in figures
        assert "zsettle_error" in figures


def test_bands_garbled_file_fails(tmp_path, monkeypatch, capsys):
    (tmp_path / "z.txt").write_text("time e\n" + "0.0 300.0\n" + "1e-5 nonsense\n" + "".join(
        f"{2e-5 + 1e-5 * index:.6e} 0.0\n" for index in range(30)))
    code, figures = run(tmp_path, monkeypatch, capsys, ["z.txt", "--bands", "b:e:0:3e-4"])
    assert code == 1
    assert "not a number" in figures["zsettle_error"]


def test_bands_unsettled_fails(tmp_path, monkeypatch, capsys):
    time = np.linspace(0, 1e-3, 1001)
    write_table(tmp_path / "z.txt", time, e=np.full_like(time, 150.0))
    code, figures = run(tmp_path, monkeypatch, capsys, ["z.txt", "--bands", "b:e:0:1e-3"])
    assert code == 1
    assert "b_mid_us" not in figures
