"""Sinpa logic test vectors from the model."""

import argparse
import sys
from pathlib import Path

import numpy as np

from model import logic
from model.sequence import LogicSequence, Outputs

VREF = 0.3
THRESHOLD = 0.15
CAL_INPUT = 0.1
BACKEND_LSB = 1.2 / 256
RESET_CYCLES = 4
CONVERSIONS = 40
FIELDS = ("rst_n", "hi1", "lo1", "hi2", "lo2", "dbe",
          "force1", "f1p", "f1m", "force2", "f2p", "f2m", "cal_level", "cal_done", "w1", "w2", "dout",
          "force1_fall", "f1p_fall", "f1m_fall")
WIDTHS = {"dbe": 2, "w1": 3, "w2": 3, "dout": 3}


def comparators(value):
    """hi and lo of a sub-ADC for a differential input."""
    return int(value > THRESHOLD), int(value > -THRESHOLD)


def comparators_of_code(code):
    return {1: (1, 1), 0: (0, 1), -1: (0, 0)}[code]


def quantise(value):
    return int(np.clip(np.floor(value / BACKEND_LSB + 128.5), 0, 255))


class Pipeline:
    """Two behavioural stages and an ideal 8-bit back end.

    Each stage gives gain * vin - dac * d * VREF + offset, so the input gain and the DAC step can differ
    as they do with capacitor mismatch.
    """

    def __init__(self, seed, stage1, stage2, comparator_noise=0.002, backend_noise=0.25, inputs=None):
        self.rng = np.random.default_rng(seed)
        self.stage1 = stage1
        self.stage2 = stage2
        self.comparator_noise = comparator_noise
        self.backend_noise = backend_noise
        self.inputs = list(inputs if inputs is not None else self.rng.uniform(-0.55, 0.55, CONVERSIONS))
        self.residue1 = 0.0

    def decide(self, value, force):
        seen = value + self.comparator_noise * self.rng.standard_normal()
        hi, lo = comparators(seen)
        code = forced_code(force) if force[0] else logic.stage_code(hi, lo)
        return hi, lo, int(code)

    def first(self, level, position, force1):
        if level is None:
            vin = self.inputs.pop(0) if self.inputs else 0.0
        else:
            vin = CAL_INPUT if level else -CAL_INPUT
        hi, lo, code = self.decide(vin, force1)
        gain, dac, offset = self.stage1
        self.residue1 = gain * vin - dac * code * VREF + offset
        return hi, lo

    def second(self, force2):
        hi, lo, code = self.decide(self.residue1, force2)
        gain, dac, offset = self.stage2
        residue2 = gain * self.residue1 - dac * code * VREF + offset
        noise = self.backend_noise * BACKEND_LSB * self.rng.standard_normal()
        return hi, lo, quantise(residue2 + noise)


class Scripted:
    """Stage codes and back-end codes given directly, for the arithmetic's corner cases.

    The summed calibration conversions come from a table, and the conversions after calibration from
    a list of (code1, code2, dbe). Forced stages and flushed conversions get random comparator outputs
    and back-end codes, which the logic must ignore.
    """

    def __init__(self, seed, dbe, code2, conversions):
        self.rng = np.random.default_rng(seed)
        self.dbe = dbe
        self.code2 = code2
        self.conversions = list(conversions)
        self.position = None
        self.converting = False
        self.current = (0, 0, 128)

    def random_comparators(self):
        return comparators_of_code(int(self.rng.integers(-1, 2)))

    def first(self, level, position, force1):
        self.position = position
        self.converting = level is None
        if not self.converting:
            return self.random_comparators()
        self.current = self.conversions.pop(0) if self.conversions else (0, 0, 128)
        return comparators_of_code(self.current[0])

    def second(self, force2):
        if self.converting:
            return (*comparators_of_code(self.current[1]), self.current[2])
        if self.position is None:
            return (*self.random_comparators(), int(self.rng.integers(0, 256)))
        group, slot = divmod(self.position, logic.CONVERSIONS + logic.FLUSHED)
        level, setting = divmod(group, logic.SETTINGS)
        if slot < logic.FLUSHED:
            return (*self.random_comparators(), int(self.rng.integers(0, 256)))
        index = (level, setting, slot - logic.FLUSHED)
        hi, lo = self.random_comparators() if force2[0] else comparators_of_code(int(self.code2[index]))
        return hi, lo, int(self.dbe[index])


def forced_code(force):
    return 1 if force[1] else (-1 if force[2] else 0)


def adjust(dbe, settings, target, rng):
    """Move back-end codes of the given settings until their signed sum meets target."""
    signs = logic.signs()[:, :, None] * np.ones(dbe.shape, dtype=int)
    cells = [(l, s, c) for l in range(logic.LEVELS) for s in settings for c in range(logic.CONVERSIONS)]
    while True:
        total = int((signs * dbe)[:, settings].sum())
        if total == target:
            return
        moved = False
        for cell in rng.permutation(len(cells)):
            l, s, c = cells[cell]
            step = np.sign(target - total) * signs[l, s, c]
            if 0 <= dbe[l, s, c] + step <= 255:
                dbe[l, s, c] += step
                moved = True
                break
        if not moved:
            raise ValueError(f"no back-end codes give a signed sum of {target}")


def calibration_table(seed, step2, step1, codes):
    """Summed conversions that give the signed sums step2, step1 and codes, with noise-like codes."""
    rng = np.random.default_rng(seed)

    # stage 2 codes of settings 2 and 3 start from the signs of the ideal residues (codes = 16)
    code2 = np.zeros((logic.LEVELS, logic.SETTINGS, logic.CONVERSIONS), dtype=int)
    code2[0, 2], code2[0, 3], code2[1, 2], code2[1, 3] = 1, -1, -1, 1
    deficit = 16 - codes
    if not 0 <= deficit <= 32:
        raise ValueError("codes must lie in -16..16")
    free = [(l, s, c) for l in range(logic.LEVELS) for s in (2, 3) for c in range(logic.CONVERSIONS)]
    for index in rng.permutation(len(free)):
        if deficit == 0:
            break
        cell = free[index]
        if deficit >= 2:
            code2[cell] = -code2[cell]
            deficit -= 2
        else:
            code2[cell] = 0
            deficit -= 1

    # back-end codes near mid-scale, moved to the wanted steps
    dbe = rng.integers(100, 157, size=code2.shape)
    adjust(dbe, [0, 1], step2, rng)
    adjust(dbe, [2, 3], step1, rng)
    return dbe, code2


def stage_conversions(seed, count):
    """Extreme and random (code1, code2, dbe) triples after calibration."""
    rng = np.random.default_rng(seed)
    fixed = [(1, 1, 255), (-1, -1, 0), (1, -1, 255), (-1, 1, 0), (0, 0, 128), (0, 0, 127),
             (1, 0, 0), (-1, 0, 255), (0, 1, 200), (0, -1, 50)]
    drawn = [(int(rng.integers(-1, 2)), int(rng.integers(-1, 2)), int(rng.integers(0, 256)))
             for _ in range(count - len(fixed))]
    return fixed + drawn


def run_case(source, reset_pulse=None):
    """Drive the sequence model with a pipeline and return one row of fields per clkq cycle.

    reset_pulse = (first, last) asserts rst_n again over those cycles after the first release.
    """
    sequence = LogicSequence()
    previous = Outputs(1, 0, 0, 1, 0, 0, 1, 0, logic.NOMINAL_W1, logic.NOMINAL_W2, logic.MID_CODE, 1, 0, 0)
    late = (0, 0, 128)
    rows = []
    cycles = RESET_CYCLES + 2 + 50 + CONVERSIONS
    if reset_pulse:
        cycles += reset_pulse[1] + 1
    for cycle in range(cycles):
        rst_n = int(cycle >= RESET_CYCLES)
        if reset_pulse and reset_pulse[0] <= cycle <= reset_pulse[1]:
            rst_n = 0

        # stage 1 takes this cycle's sample with the forces and level that the logic set
        running = rst_n and sequence.running and sequence.sampling
        position = sequence.position if running else None
        level = previous.cal_level if sequence.sampling else None
        hi1, lo1 = source.first(level, position, (previous.force1_fall, previous.f1p_fall, previous.f1m_fall))

        outputs = sequence.cycle(rst_n, hi1, lo1, *late)
        rows.append((rst_n, hi1, lo1, *late, *vars(outputs).values()))

        # stage 2 and the back end finish the sample under the force of this edge
        late = source.second((outputs.force2, outputs.f2p, outputs.f2m))
        previous = outputs
    return rows


def cases():
    """Every case as (name, rows, note)."""
    found = []

    # normal calibration with gain, DAC and offset errors, then random conversions
    pipeline = Pipeline(11, stage1=(1.96, 1.95, -0.006), stage2=(1.97, 1.98, 0.005))
    found.append(("normal", run_case(pipeline), "stage errors, noisy back end, random conversions"))

    # stage 1 offset puts a calibration residue on a stage 2 threshold, so codes < 16
    pipeline = Pipeline(12, stage1=(1.97, 1.97, -0.047), stage2=(2.01, 2.01, 0.0))
    found.append(("threshold", run_case(pipeline), "stage 2 codes differ within settings"))

    # reset asserted again in the middle of calibration
    pipeline = Pipeline(13, stage1=(2.0, 2.0, 0.0), stage2=(2.0, 2.0, 0.0))
    found.append(("restart", run_case(pipeline, reset_pulse=(30, 32)), "reset during calibration"))

    # W2 codes = 4 mod 8, rounded half up
    scripted = [
        ("tie_positive", 21, 1028, 130, 15, "W2 1028, codes 15: W2 codes 15420, a tie"),
        ("tie_negative", 22, 1020, 1500, -3, "W2 1020, codes -3: W2 codes -3060, a tie"),
        ("w1_high", 23, 2040, 1800, 16, "W1 clipped at 4095, outputs clipped at both ends"),
        ("w1_low", 24, 2040, -1600, -16, "W1 clipped at 0"),
        ("w2_low", 25, -300, 1000, 16, "W2 clipped at 0"),
    ]
    for name, seed, step2, step1, codes, note in scripted:
        dbe, code2 = calibration_table(seed, step2, step1, codes)
        source = Scripted(seed, dbe, code2, stage_conversions(seed, CONVERSIONS))
        found.append((name, run_case(source), note))
    return found


def format_row(row):
    fields = []
    for name, value in zip(FIELDS, row):
        fields.append(f"{value:0{WIDTHS.get(name, 1)}x}")
    return " ".join(fields)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("output", type=Path)
    arguments = parser.parse_args()

    lines = [f"// Generated by model/vectors.py (make vectors) from the model's sequence and arithmetic. Do not edit.",
             "// One line per clkq cycle: inputs before the rising edge, outputs after it, force1 group after the falling edge.",
             "// " + " ".join(FIELDS)]
    count = 0
    for name, rows, note in cases():
        final = dict(zip(FIELDS, rows[-1]))
        print(f"{name}: {len(rows)} cycles, w1 = {final['w1']}, w2 = {final['w2']}, cal_done = {final['cal_done']} ({note})")
        lines.append(f"case {name}")
        lines.extend(format_row(row) for row in rows)
        count += len(rows)
    lines.append(f"end {count}")
    arguments.output.parent.mkdir(parents=True, exist_ok=True)
    arguments.output.write_text("\n".join(lines) + "\n")
    print(f"wrote {count} vectors to {arguments.output}")


if __name__ == "__main__":
    sys.exit(main())
