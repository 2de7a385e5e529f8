"""Sinpa pipeline equations"""

from dataclasses import dataclass, field

import numpy as np

from model import logic

BOLTZMANN = 1.380649e-23
REFERENCE = 0.6
THRESHOLD = 0.15
BACKEND_RANGE = 0.6
BACKEND_CODES = 256
BACKEND_LSB = 2 * BACKEND_RANGE / BACKEND_CODES
BACKEND_CAPACITANCE = 100e-15
CAL_LEVEL = 0.1
SETTLE_ITERATIONS = 4


class ModelError(ValueError):
    pass


def amplifier_gain(output, summing):
    """A(v) as a function of the differential output, from a held-output DC sweep.

    The gain at each point is the output over the summing-node excursion from its zero-output value
    (the large-signal gain that sets the settled residue), and the small-signal slope at zero output.
    """
    output = np.asarray(output, dtype=float)
    summing = np.asarray(summing, dtype=float)
    if output.shape != summing.shape or output.size < 5 or not np.all(np.isfinite(output + summing)):
        raise ModelError("the sweep needs at least five finite points of output and summing node")
    order = np.argsort(output)
    output, summing = output[order], summing[order]
    if np.any(np.diff(output) <= 0):
        raise ModelError("the swept output does not rise monotonically")
    zero = int(np.argmin(np.abs(output)))
    if abs(output[zero]) > 1e-3 or zero in (0, output.size - 1):
        raise ModelError("the sweep has no interior point at zero output")

    # the amplifier inverts, so the summing node falls as the output rises
    excursion = summing - summing[zero]
    slope = -(output[zero + 1] - output[zero - 1]) / (summing[zero + 1] - summing[zero - 1])
    with np.errstate(divide="ignore", invalid="ignore"):
        gain = -output / excursion
    gain[zero] = slope
    if not np.all(np.isfinite(gain)) or np.any(gain <= 0):
        raise ModelError("the amplifier gain is not positive over the sweep (a non-inverting or broken stage)")

    def at(voltage):
        return np.interp(voltage, output, gain)

    at.small_signal = slope
    at.lowest = float(gain.min())
    at.summing_offset = float(summing[zero])
    return at


def ideal_gain(voltage):
    return np.full_like(np.asarray(voltage, dtype=float), np.inf)


ideal_gain.small_signal = np.inf
ideal_gain.lowest = np.inf
ideal_gain.summing_offset = 0.0


@dataclass
class StageModel:
    cs: float
    cf: float
    cp: float = 0.0
    gain: object = ideal_gain
    offset: float = 0.0
    thresholds: tuple = (-THRESHOLD, THRESHOLD)
    noise: float = 0.0
    sampled_noise: float = 0.0

    @property
    def beta(self):
        return self.cf / (self.cs + self.cf + self.cp)

    @property
    def ratio(self):
        return self.cs / self.cf

    def ideal(self, vin, code):
        return (1 + self.ratio) * vin - self.ratio * code * REFERENCE

    def residue(self, vin, code):
        """Settled residue, solved at the output swing where A(v) is read."""
        ideal = self.ideal(vin, code)
        residue = ideal
        for _ in range(SETTLE_ITERATIONS):
            residue = ideal / (1 + 1 / (self.gain(residue) * self.beta)) + self.offset
        return residue

    def code(self, vin):
        low, high = self.thresholds
        return logic.stage_code(vin > high, vin > low)

    def small_signal_gain(self):
        return (1 + self.ratio) / (1 + 1 / (self.gain.small_signal * self.beta))


def backend(voltage):
    """Ideal 8-bit quantizer of the second residue over +-0.6 V."""
    code = np.floor(np.asarray(voltage) / BACKEND_LSB) + BACKEND_CODES // 2
    return np.clip(code, 0, BACKEND_CODES - 1).astype(np.int64)


@dataclass
class Converter:
    stage1: StageModel
    stage2: StageModel
    backend_noise: float = 0.0
    rng: np.random.Generator = field(default_factory=lambda: np.random.default_rng(0))

    def noise(self, sigma, size):
        if sigma == 0:
            return np.zeros(size)
        return sigma * self.rng.standard_normal(size)

    def convert(self, vin, force1=None, force2=None):
        """Back-end codes and both stage codes of each input sample."""
        vin = np.asarray(vin, dtype=float)
        size = vin.shape
        code1 = self.stage1.code(vin) if force1 is None else np.full(size, force1)
        sampled1 = vin + self.noise(self.stage1.sampled_noise, size)
        residue1 = self.stage1.residue(sampled1, code1) + self.noise(self.stage1.noise, size)
        code2 = self.stage2.code(residue1) if force2 is None else np.full(size, force2)
        sampled2 = residue1 + self.noise(self.stage2.sampled_noise, size)
        residue2 = self.stage2.residue(sampled2, code2) + self.noise(self.stage2.noise, size)
        held = residue2 + self.noise(self.backend_noise, size)
        return backend(held), code1.astype(np.int64), code2.astype(np.int64)


def calibrate(converter):
    """The logic's start-up sequence: two levels, four settings of four conversions, then the weights."""
    dbe = np.zeros((logic.LEVELS, logic.SETTINGS, logic.CONVERSIONS), dtype=np.int64)
    code2 = np.zeros_like(dbe)
    for level_index, level in enumerate((CAL_LEVEL, -CAL_LEVEL)):
        sign = 1 if level > 0 else -1
        settings = ((0, 0), (0, sign), (0, None), (sign, None))
        for setting, (force1, force2) in enumerate(settings):
            vin = np.full(logic.CONVERSIONS, level)
            dbe[level_index, setting], _, code2[level_index, setting] = converter.convert(vin, force1, force2)
    return logic.weights(dbe, code2)


def output_words(converter, vin, weights):
    dbe, code1, code2 = converter.convert(vin)
    return logic.correct(dbe, code1, code2, *weights)


def sampled_noise(capacitance, kelvin):
    """Differential kT/C of two sampling capacitors of the given size."""
    return np.sqrt(2 * BOLTZMANN * kelvin / capacitance)


def from_blocks(blocks, rng):
    """Stage models with the gains, capacitors, offsets, thresholds and noise of one block run."""
    stages = []
    for stage, thresholds in ((blocks.stage1, blocks.thresholds1), (blocks.stage2, blocks.thresholds2)):
        gain = amplifier_gain(stage.output, stage.summing)
        model = StageModel(cs=stage.cs, cf=stage.cf, cp=stage.cp, gain=gain, offset=stage.offset / stage.beta,
                           noise=stage.noise, sampled_noise=sampled_noise(stage.cs + stage.cf, blocks.kelvin))
        if thresholds is not None:
            model.thresholds = tuple(thresholds)
        stages.append(model)
    return Converter(stage1=stages[0], stage2=stages[1],
                     backend_noise=sampled_noise(BACKEND_CAPACITANCE, blocks.kelvin), rng=rng)
