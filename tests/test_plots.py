"""Datasheet plot readers and loop margins"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import plots  # noqa: E402


def two_pole_loop(frequency, gain=1000.0, first=1e5, second=2e8):
    return gain / ((1 + 1j * frequency / first) * (1 + 1j * frequency / second))


def write(columns, path):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.9e}" for value in row) for row in rows) + "\n")
    return path


def test_crossover_of_two_pole_loop():
    print("two-pole loop against a fine grid")
    coarse = np.logspace(2, 10, 161)
    loop = two_pole_loop(coarse)
    unity, margin, _ = plots.crossover(coarse, np.abs(loop), np.degrees(np.unwrap(np.angle(loop))))
    fine = np.logspace(7, 9, 200001)
    exact = fine[np.argmin(np.abs(np.abs(two_pole_loop(fine)) - 1))]
    exact_margin = 180 + np.degrees(np.angle(two_pole_loop(exact)))
    assert unity == pytest.approx(exact, rel=0.01)
    assert margin == pytest.approx(exact_margin, abs=0.5)
    assert 60 < margin < 80


def test_second_pole_lowers_margin():
    print("a lower second pole gives a lower margin")
    frequency = np.logspace(2, 10, 161)
    margins = []
    for second in (4e8, 1e8):
        loop = two_pole_loop(frequency, second=second)
        margins.append(plots.crossover(frequency, np.abs(loop), np.degrees(np.unwrap(np.angle(loop))))[1])
    assert margins[0] > margins[1] + 10


def test_phase_above_zero_is_no_margin():
    print("phase wrapped as the bench wraps it")
    assert plots.wrap_phase(np.array([-100.0]))[0] == pytest.approx(-100.0)
    assert plots.wrap_phase(np.array([98.0]))[0] == pytest.approx(-262.0)
    frequency = np.logspace(2, 10, 161)
    magnitude = np.abs(two_pole_loop(frequency))
    unity, margin, raw = plots.crossover(frequency, magnitude, np.full_like(frequency, 98.0))
    assert margin == pytest.approx(-82.0)
    assert raw == pytest.approx(98.0)


def test_loop_that_never_crosses_fails():
    print("loop gain above 1 everywhere")
    frequency = np.logspace(2, 10, 161)
    with pytest.raises(plots.PlotError):
        plots.crossover(frequency, np.full_like(frequency, 2.0), np.zeros_like(frequency))


def test_settling_error_is_read_at_the_edges(tmp_path):
    print("settling error of a known exponential")
    time = np.arange(0, 1100e-9, 0.1e-9)
    vdd = 1.8
    ph2e = np.where((time > 700e-9) & (time < 753e-9), vdd, 0.0)
    ph1e = np.where((time > 755e-9) & (time < 803e-9), vdd, 0.0)
    long_ph1e = np.where((time > 755e-9) & (time < 1053e-9), vdd, 0.0)
    step = np.where(time > 753e-9, 1 - np.exp(-(time - 753e-9) / 5e-9), 0.0)
    trace = {"time": time, "resa": 0.59 * step, "resb": np.where(time > 753e-9, 0.59, 0.0),
             "v(xa.ph1e)": ph1e, "v(xa.ph2e)": ph2e, "v(xb.ph1e)": long_ph1e, "v(xa.vdd)": np.full_like(time, vdd)}
    path = write(trace, tmp_path / "settle_trace.txt")
    start, end, settled, error_mv = plots.settling_error(plots.read_columns(path, list(trace)))
    expected = 1000 * 0.59 * np.exp(-(end - 753e-9) / 5e-9)
    assert end == pytest.approx(802.8e-9, abs=0.2e-9)
    assert settled == pytest.approx(0.59)
    assert error_mv == pytest.approx(expected, rel=0.05)


def test_missing_trace_fails(tmp_path):
    print("missing trace")
    with pytest.raises(plots.PlotError):
        plots.read_columns(tmp_path / "absent.txt", ["frequency"])


def test_garbled_trace_fails(tmp_path):
    print("garbled and incomplete traces")
    frequency = np.logspace(2, 10, 20)
    path = write({"frequency": frequency, "lg1": frequency}, tmp_path / "gain.txt")
    with pytest.raises(plots.PlotError):
        plots.read_columns(path, ["frequency", "lg1", "ph1"])
    text = path.read_text().split("\n")
    text[5] = text[5].replace("e", "x", 1)
    path.write_text("\n".join(text))
    with pytest.raises(plots.PlotError):
        plots.read_columns(path, ["frequency", "lg1"])
