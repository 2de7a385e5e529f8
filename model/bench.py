"""Sinpa model command benches"""

import argparse
import os
import sys

import numpy as np

from model import blocks, logic, pipeline, spectrum

SNDR_ROW_DB = 56.0
INPUT_FREQUENCY = 1e6
INPUT_LEVEL_DB = -0.5


def seed():
    """Mismatch seed of the run, 0 for the nominal sample."""
    text = os.environ.get("SIGNOFF_SEED", "").strip()
    try:
        return int(text) if text else 0
    except ValueError:
        raise blocks.SimulationError(f"SIGNOFF_SEED is not an integer: {text}") from None


def report(name, value):
    if not np.isfinite(value):
        raise blocks.SimulationError(f"{name} is not finite")
    print(f"{name} = {value:.6g}", flush=True)


def spectra(converter, frequency=INPUT_FREQUENCY, level_db=INPUT_LEVEL_DB):
    """Calibrated and uncalibrated output words of one coherent record, and their SNDR."""
    weights = pipeline.calibrate(converter)
    cycles = spectrum.coherent_cycles(frequency)
    dbe, code1, code2 = converter.convert(spectrum.tone(cycles, level_db))
    calibrated = logic.correct(dbe, code1, code2, *weights)
    uncalibrated = logic.correct(dbe, code1, code2, logic.NOMINAL_W1, logic.NOMINAL_W2)
    return {"weights": weights, "cycles": cycles, "calibrated": calibrated, "uncalibrated": uncalibrated,
            "sndr_cal_db": spectrum.sndr_db(calibrated, cycles),
            "sndr_uncal_db": spectrum.sndr_db(uncalibrated, cycles)}


def describe(converter):
    for index, stage in ((1, converter.stage1), (2, converter.stage2)):
        report(f"cs{index}_ff", 1e15 * stage.cs)
        report(f"cf{index}_ff", 1e15 * stage.cf)
        report(f"cp{index}_ff", 1e15 * stage.cp)
        report(f"beta{index}", stage.beta)
        report(f"a0_{index}_db", 20 * np.log10(stage.gain.small_signal))
        report(f"a_low_{index}_db", 20 * np.log10(stage.gain.lowest))
        report(f"offset{index}_mv", 1e3 * stage.offset)
        report(f"threshold_low{index}_mv", 1e3 * stage.thresholds[0])
        report(f"threshold_high{index}_mv", 1e3 * stage.thresholds[1])
        report(f"noise{index}_uv", 1e6 * stage.noise)


def run_model(arguments):
    found = blocks.simulate()
    rng = np.random.default_rng([seed(), arguments.stream])
    converter = pipeline.from_blocks(found, rng)
    describe(converter)
    report("subadc2_cm_v", found.stage2_cm)
    result = spectra(converter, arguments.frequency)
    w1, w2 = result["weights"]
    report("w1_lsb", w1 / 8)
    report("w2_lsb", w2 / 8)
    report("input_mhz", result["cycles"] / spectrum.RECORD * spectrum.SAMPLE_RATE / 1e6)
    report("sndr_uncal_db", result["sndr_uncal_db"])
    report("sndr_cal_db", result["sndr_cal_db"])
    report("sndr_cal_ok", float(result["sndr_cal_db"] >= SNDR_ROW_DB))
    if arguments.save:
        np.savez(arguments.save, calibrated=result["calibrated"], uncalibrated=result["uncalibrated"],
                 cycles=result["cycles"], sndr_cal_db=result["sndr_cal_db"])
    return 0


def model_gain(stage, levels):
    """Slope of the model's settled stage 1 residue over the input levels, at code 0."""
    residues = stage.residue(np.asarray(levels), np.zeros(len(levels)))
    return np.polyfit(levels, residues, 1)[0]


def run_model_gain(arguments):
    found = blocks.simulate(thresholds_too=False)
    converter = pipeline.from_blocks(found, np.random.default_rng(0))
    stage = converter.stage1
    levels = np.array(blocks.SETTLED_LEVELS)
    modelled = model_gain(stage, levels)
    residues = blocks.settled_residues(levels)
    measured = np.polyfit(levels, residues, 1)[0]
    bend = residues - np.polyval(np.polyfit(levels, residues, 1), levels)
    report("beta1", stage.beta)
    report("a0_1_db", 20 * np.log10(stage.gain.small_signal))
    report("ratio1", stage.ratio)
    report("gain_model", modelled)
    report("gain_transistors", measured)
    report("residue_bend_mv", 1e3 * np.max(np.abs(bend)))
    report("gain_error_pct", 100 * abs(modelled / measured - 1))
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.bench")
    commands = parser.add_subparsers(dest="command", required=True)
    model = commands.add_parser("model", help="block simulations, calibration and SNDR of one sample")
    model.add_argument("--frequency", type=float, default=INPUT_FREQUENCY)
    model.add_argument("--stream", type=int, default=1, help="noise stream of the sample")
    model.add_argument("--save", help="write the output words to this .npz file")
    commands.add_parser("model_gain", help="stage 1 gain of the model against the settled transistors")
    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "model":
            return run_model(arguments)
        return run_model_gain(arguments)
    except (blocks.SimulationError, pipeline.ModelError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr, flush=True)
        return 1


if __name__ == "__main__":
    sys.exit(main())
