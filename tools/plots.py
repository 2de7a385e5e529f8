#!/usr/bin/env python3
"""Datasheet plots from bench runs.

`make plots` runs the amp_loop, settle and adc benches at one corner (CORNER, tt by default) with
`signoff sim signoff/sinpa.toml BENCH --corner tt --samples 0 --out build/plots/BENCH`, then this script
and the layout picture. To redraw from runs that exist, give each run's --out folder:

    python3 tools/plots.py --amp-loop build/plots/amp_loop --settle build/plots/settle \\
        --adc build/plots/adc --corner tt --out doc

Each plot is drawn only from the runs given, and a missing or unreadable trace stops the script.
"""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import adc_measure as measure  # noqa: E402

LATENCY_NS = 175.0
SIZE = (7, 3.5)
DPI = 100
SETTLE_LIMIT_MV = 1.0


class PlotError(Exception):
    pass


def read_columns(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames, by name."""
    path = Path(path)
    if not path.exists():
        raise PlotError(f"{path} is missing")
    lines = [line for line in path.read_text().split("\n") if line.strip()]
    if not lines:
        raise PlotError(f"{path} is empty")
    header = lines[0].split()
    if missing := [name for name in names if name not in header]:
        raise PlotError(f"{path} has no column {', '.join(missing)}")
    try:
        data = np.array([[float(word) for word in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise PlotError(f"{path}: unreadable number ({error})") from None
    if data.ndim != 2 or data.shape[1] != len(header) or len(data) < 10:
        raise PlotError(f"{path} holds no usable trace")
    if not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) <= 0):
        raise PlotError(f"{path} holds a non-finite value or a scale that does not rise")
    return {name: data[:, header.index(name)] for name in header}


def trace_path(folder, bench, corner, name):
    """A trace that `signoff sim ... --out FOLDER` left for one bench at one corner."""
    return Path(folder) / "spec" / bench / corner / name


def wrap_phase(phase_deg):
    """Phase wrapped into (-360, 0], as amp_loop does before it takes the margin."""
    return phase_deg - 360 * np.ceil(phase_deg / 360)


def crossover(frequency, magnitude, phase_deg):
    """First frequency where the loop gain falls through 1, and the phase margin there."""
    below = magnitude < 1
    index = np.nonzero(~below[:-1] & below[1:])[0]
    if len(index) == 0:
        raise PlotError("the loop gain never falls through 1")
    low, high = index[0], index[0] + 1
    fraction = np.log(magnitude[low]) / (np.log(magnitude[low]) - np.log(magnitude[high]))
    log_frequency = np.log(frequency[low]) + fraction * (np.log(frequency[high]) - np.log(frequency[low]))
    phase = phase_deg[low] + fraction * (phase_deg[high] - phase_deg[low])
    return float(np.exp(log_frequency)), float(180 + wrap_phase(phase))


def falling_edge(time, signal, level, after):
    """First falling crossing of the level after a time."""
    edges = measure.crossings(time, signal, level, rising=False)
    edges = edges[edges > after]
    if len(edges) == 0:
        raise PlotError(f"no falling edge after {after * 1e9:.0f} ns")
    return float(edges[0])


def settling_error(trace):
    """Step start, end of amplification, settled residue and the error (mV), read where the settle deck reads them."""
    time = trace["time"]
    half = 0.5 * trace["v(xa.vdd)"][0]
    start = falling_edge(time, trace["v(xa.ph2e)"], half, 730e-9) - 0.2e-9
    end = falling_edge(time, trace["v(xa.ph1e)"], half, 780e-9) - 0.2e-9
    settled_at = falling_edge(time, trace["v(xb.ph1e)"], half, 780e-9) - 0.2e-9
    settled = float(np.interp(settled_at, time, trace["resb"]))
    final = float(np.interp(end, time, trace["resa"]))
    return start, end, settled, 1000 * abs(final - settled)


def finish(figure, path):
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)
    print(f"wrote {path}")


def plot_loop_gain(folder, corner, out):
    """Differential loop gain of both held phases, magnitude and phase."""
    print("plotting the loop gains")
    trace = read_columns(trace_path(folder, "amp_loop", corner, "amp_loop_gain.txt"),
                         ["frequency", "lg1", "ph1", "lg2", "ph2"])
    frequency = trace["frequency"]
    figure, (left, right) = plt.subplots(1, 2, figsize=SIZE, dpi=DPI)
    for stage, color in ((1, "tab:blue"), (2, "tab:orange")):
        magnitude = trace[f"lg{stage}"]
        phase = wrap_phase(trace[f"ph{stage}"])
        unity, margin = crossover(frequency, magnitude, phase)
        print(f"stage {stage}: crossover {unity / 1e6:.1f} MHz, phase margin {margin:.1f} deg")
        label = f"stage {stage}, {unity / 1e6:.0f} MHz, {margin:.1f} deg"
        left.semilogx(frequency, 20 * np.log10(magnitude), color=color, label=label)
        right.semilogx(frequency, phase, color=color, label=f"stage {stage}")
        right.plot(unity, margin - 180, "o", color=color)
    left.axhline(0, color="grey", linewidth=0.8)
    left.set_xlabel("frequency (Hz)")
    left.set_ylabel("loop gain (dB)")
    left.legend(fontsize=8)
    right.axhline(-180, color="grey", linewidth=0.8)
    right.set_xlabel("frequency (Hz)")
    right.set_ylabel("loop phase (deg)")
    right.legend(fontsize=8)
    for axis in (left, right):
        axis.grid(alpha=0.3)
    figure.suptitle(f"Amplifier loop gain, both phases held ({corner})", fontsize=10)
    finish(figure, Path(out) / "loop_gain.png")


def plot_settling(folder, corner, out):
    """Stage 1 residue of the full-scale step against its settled value."""
    print("plotting stage 1 settling")
    trace = read_columns(trace_path(folder, "settle", corner, "settle_trace.txt"),
                         ["time", "resa", "resb", "v(xa.ph1e)", "v(xa.ph2e)", "v(xb.ph1e)", "v(xa.vdd)"])
    time = trace["time"]
    start, end, settled, error_mv = settling_error(trace)
    print(f"settled residue {settled:.6f} V, error at the end of amplification {error_mv:.4f} mV")

    window = (time >= start - 5e-9) & (time <= end + 2e-9)
    shown = (time[window] - start) * 1e9
    figure, (left, right) = plt.subplots(1, 2, figsize=SIZE, dpi=DPI)
    left.plot(shown, trace["resa"][window], color="tab:blue", label="residue")
    left.axhline(settled, color="grey", linestyle="--", linewidth=0.8, label="settled value")
    left.axvline((end - start) * 1e9, color="grey", linestyle=":")
    left.set_xlabel("time from the step (ns)")
    left.set_ylabel("stage 1 residue, differential (V)")
    left.legend(fontsize=8)
    deviation = np.abs(trace["resa"][window] - settled) * 1000
    right.semilogy(shown, np.maximum(deviation, 1e-5), color="tab:red")
    right.axhline(SETTLE_LIMIT_MV, color="grey", linestyle="--", linewidth=0.8)
    right.axvline((end - start) * 1e9, color="grey", linestyle=":")
    right.plot((end - start) * 1e9, max(error_mv, 1e-5), "o", color="tab:red")
    right.set_xlabel("time from the step (ns)")
    right.set_ylabel("distance from settled value (mV)")
    for axis in (left, right):
        axis.grid(alpha=0.3)
    figure.suptitle(f"Stage 1 settling, full-scale step, {error_mv:.4f} mV at the end ({corner})", fontsize=10)
    finish(figure, Path(out) / "settling.png")


def plot_converter(folder, corner, out):
    """Residues while calibrating, and the calibrated ramp."""
    try:
        trace = measure.read_trace(trace_path(folder, "adc", corner, "adc_trace.txt"))
    except measure.MeasureError as error:
        raise PlotError(str(error)) from None
    time = trace["time"]
    release = measure.crossings(time, trace["v(rstn)"])
    done = measure.crossings(time, trace["v(done)"])
    if len(release) != 1 or len(done) != 1:
        raise PlotError("the adc trace needs one reset release and one rise of cal_done")
    release, done = release[0], done[0]
    samples = measure.crossings(time, trace["v(clk)"])

    # calibration residues
    print("plotting calibration residues")
    ends = np.sort(np.concatenate([samples, measure.crossings(time, trace["v(clk)"], rising=False)])) - 1e-9
    ends = ends[(ends > release - 0.5e-6) & (ends < done + 0.3e-6)]
    figure, axis = plt.subplots(figsize=SIZE, dpi=DPI)
    axis.step(ends * 1e6, measure.at(trace, "v(resd)", ends), where="post", color="tab:blue")
    axis.axvline(release * 1e6, color="grey", linestyle=":", label="reset release")
    axis.axvline(done * 1e6, color="grey", linestyle="--", label="cal_done")
    axis.legend(fontsize=8, loc="lower left")
    axis.set_xlabel("time (us)")
    axis.set_ylabel("amplifier output, differential (V)")
    axis.set_title(f"Calibration from reset release to cal_done ({corner})", fontsize=10)
    axis.grid(alpha=0.3)
    finish(figure, Path(out) / "calibration.png")

    # ramp after calibration
    print("plotting the ramp")
    ramp = samples[samples > done][:measure.RAMP_CONVERSIONS]
    if len(ramp) < measure.RAMP_CONVERSIONS or ramp[-1] + LATENCY_NS * 1e-9 > time[-1]:
        raise PlotError("the run ends before the last ramp conversion is read")
    inputs = measure.at(trace, "v(vind)", ramp)
    codes = np.round(measure.at(trace, "v(dout)", ramp + LATENCY_NS * 1e-9))
    slope, offset = np.polyfit(inputs, codes, 1)
    error = (codes - slope * inputs - offset) / 4
    print(f"ramp slope {slope:.1f} codes/V, largest error {np.max(np.abs(error)):.3f} LSB")
    figure, (left, right) = plt.subplots(1, 2, figsize=SIZE, dpi=DPI)
    left.plot(inputs, codes, "o", color="tab:blue", markersize=4)
    left.plot(inputs, slope * inputs + offset, color="grey", linewidth=0.8)
    left.set_xlabel("differential input (V)")
    left.set_ylabel("dout")
    right.plot(inputs, error, "o-", color="tab:red", markersize=4)
    right.set_xlabel("differential input (V)")
    right.set_ylabel("error from best-fit line (LSB)")
    for axis in (left, right):
        axis.grid(alpha=0.3)
    figure.suptitle(f"Calibrated ramp, 16 conversions ({corner})", fontsize=10)
    finish(figure, Path(out) / "ramp.png")


def main():
    parser = argparse.ArgumentParser(description="Datasheet plots from bench runs.")
    parser.add_argument("--amp-loop", help="--out folder of an amp_loop run")
    parser.add_argument("--settle", help="--out folder of a settle run")
    parser.add_argument("--adc", help="--out folder of an adc run")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", default="doc")
    arguments = parser.parse_args()
    if not (arguments.amp_loop or arguments.settle or arguments.adc):
        parser.error("give at least one run folder")
    try:
        if arguments.amp_loop:
            plot_loop_gain(arguments.amp_loop, arguments.corner, arguments.out)
        if arguments.settle:
            plot_settling(arguments.settle, arguments.corner, arguments.out)
        if arguments.adc:
            plot_converter(arguments.adc, arguments.corner, arguments.out)
    except PlotError as error:
        sys.exit(f"plots: {error}")
    print(f"plots in {arguments.out}")


if __name__ == "__main__":
    main()
