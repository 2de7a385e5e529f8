"""Sinpa model equations, spectrum and calibration"""

import numpy as np
import pytest

from model import bench, logic, pipeline, spectrum

CYCLES = spectrum.coherent_cycles(1e6)
IDEAL_DB = spectrum.ideal_sndr_db(10)


def converter(stage1=None, stage2=None, backend_noise=0.0, seed=1):
    return pipeline.Converter(stage1=stage1 or pipeline.StageModel(cs=1.0, cf=1.0),
                              stage2=stage2 or pipeline.StageModel(cs=1.0, cf=1.0),
                              backend_noise=backend_noise, rng=np.random.default_rng(seed))


class FixedGain:
    """A(v) that is the same at every output swing."""

    def __init__(self, gain):
        self.small_signal = gain
        self.lowest = gain
        self.gain = gain

    def __call__(self, voltage):
        return np.full_like(np.asarray(voltage, dtype=float), self.gain)


def expected_gain_loss_db(loss, level_db=-0.5, bits=10):
    """SNDR of a converter whose stage 1 residue is scaled by (1 - loss), from the error waveform alone.

    The uncorrected output is vin - loss (vin - d 0.3 V), so the error beyond the fundamental is a sawtooth
    at the sub-ADC transitions; quantization adds its own LSB^2/12.
    """
    phase = 2 * np.pi * np.arange(200000) / 200000
    amplitude = 0.6 * 10 ** (level_db / 20)
    vin = amplitude * np.sin(phase)
    code = np.where(vin > 0.15, 1, np.where(vin > -0.15, 0, -1))
    error = -loss * (vin - 0.3 * code)
    fundamental = 2 * np.mean(error * np.sin(phase))
    distortion = np.mean((error - fundamental * np.sin(phase)) ** 2)
    quantization = (1.2 / 2 ** bits) ** 2 / 12
    signal = (amplitude + fundamental) ** 2 / 2
    return 10 * np.log10(signal / (distortion + quantization))


def test_ideal_converter_gives_ideal_quantization():
    print(f"ideal 10-bit SNDR at -0.5 dBFS: {IDEAL_DB:.2f} dB", flush=True)
    result = bench.spectra(converter())
    print(f"model: calibrated {result['sndr_cal_db']:.2f} dB, uncalibrated {result['sndr_uncal_db']:.2f} dB",
          flush=True)
    assert result["weights"] == (logic.NOMINAL_W1, logic.NOMINAL_W2)
    assert abs(result["sndr_cal_db"] - IDEAL_DB) < 0.2
    assert abs(result["sndr_uncal_db"] - IDEAL_DB) < 0.2


def test_coherent_record():
    assert CYCLES % 2 == 1
    assert abs(CYCLES / spectrum.RECORD * spectrum.SAMPLE_RATE - 1e6) < spectrum.SAMPLE_RATE / spectrum.RECORD
    tone = spectrum.tone(CYCLES)
    assert abs(np.max(np.abs(tone)) / 0.6 - 10 ** (-0.5 / 20)) < 1e-3


@pytest.mark.parametrize("loss", [0.01, 0.02])
def test_stage_gain_loss_and_calibration(loss):
    gain = 1 / (1 / (1 - loss) - 1)
    stage1 = pipeline.StageModel(cs=1.0, cf=1.0, cp=0.0, gain=FixedGain(gain / 0.5))
    assert abs(stage1.residue(np.array([0.1]), np.array([0]))[0] - 0.2 * (1 - loss)) < 1e-9
    expected = expected_gain_loss_db(loss)

    # 1.1 mV of back-end noise dithers the calibration averages, as in the converter
    noisy = converter(stage1=stage1, backend_noise=1.1e-3)
    reference = bench.spectra(converter(backend_noise=1.1e-3))
    result = bench.spectra(noisy)
    print(f"loss {loss:.0%}: uncalibrated {result['sndr_uncal_db']:.2f} dB against {expected:.2f} dB known, "
          f"calibrated {result['sndr_cal_db']:.2f} dB against {reference['sndr_cal_db']:.2f} dB without the loss",
          flush=True)
    assert abs(result["sndr_uncal_db"] - expected) < 1.0
    assert result["sndr_cal_db"] > reference["sndr_cal_db"] - 1.0
    assert result["weights"][0] < logic.NOMINAL_W1


def test_swapped_comparator_decisions_are_caught():
    swapped = pipeline.StageModel(cs=1.0, cf=1.0, thresholds=(0.15, -0.15))
    result = bench.spectra(converter(stage1=swapped))
    print(f"swapped stage 1 thresholds: calibrated {result['sndr_cal_db']:.2f} dB", flush=True)
    assert result["sndr_cal_db"] < bench.SNDR_ROW_DB - 10


def test_half_stage_gain_is_caught():
    # A beta of one halves the residue, DAC step included.
    half = pipeline.StageModel(cs=1.0, cf=1.0, gain=FixedGain(2.0))
    assert abs(half.residue(np.array([0.1]), np.array([0]))[0] - 0.1) < 1e-12
    result = bench.spectra(converter(stage1=half))
    print(f"stage 1 gain of 1: uncalibrated {result['sndr_uncal_db']:.2f} dB, "
          f"calibrated {result['sndr_cal_db']:.2f} dB", flush=True)
    assert result["sndr_uncal_db"] < 30
    assert result["sndr_cal_db"] < bench.SNDR_ROW_DB


def synthetic_sweep(gain, offset=2e-3, bend=0.0):
    output = np.linspace(-0.6, 0.6, 7)
    summing = offset - output / gain * (1 + bend * output ** 2)
    return output, summing


def test_amplifier_gain_from_sweep():
    output, summing = synthetic_sweep(3000.0, bend=0.1)
    gain = pipeline.amplifier_gain(output, summing)
    print(f"A(0) {gain.small_signal:.1f}, A(0.6 V) {gain(0.6):.1f}", flush=True)
    assert abs(gain(0.6) / (3000 / 1.036) - 1) < 1e-9
    assert abs(gain.small_signal / 3000 - 1) < 0.02
    assert abs(gain.summing_offset - 2e-3) < 1e-12

    # unequal gains in both orders of the sweep
    reverse = pipeline.amplifier_gain(output[::-1], summing[::-1])
    assert reverse(0.4) == gain(0.4)


@pytest.mark.parametrize("case", ["non-inverting", "too short", "no zero", "garbled"])
def test_amplifier_gain_rejects_bad_sweeps(case):
    output, summing = synthetic_sweep(3000.0)
    if case == "non-inverting":
        summing = -summing + 4e-3
    elif case == "too short":
        output, summing = output[:3], summing[:3]
    elif case == "no zero":
        output = output + 0.05
    else:
        summing = summing.copy()
        summing[2] = np.nan
    with pytest.raises(pipeline.ModelError):
        pipeline.amplifier_gain(output, summing)


def test_finite_gain_equation():
    stage = pipeline.StageModel(cs=1.0, cf=1.0, cp=0.5, gain=FixedGain(1000.0), offset=1e-3)
    beta = 1 / 2.5
    vin, code = np.array([0.2]), np.array([1])
    expected = (2 * 0.2 - 0.6) / (1 + 1 / (1000 * beta)) + 1e-3
    assert abs(stage.beta - beta) < 1e-12
    assert abs(stage.residue(vin, code)[0] - expected) < 1e-12


def test_calibration_matches_the_logic_on_an_ideal_converter():
    dbe = np.zeros((2, 4, 4), dtype=np.int64)
    ideal = converter()
    for level_index, level in enumerate((0.1, -0.1)):
        sign = 1 if level > 0 else -1
        for setting, (force1, force2) in enumerate(((0, 0), (0, sign), (0, None), (sign, None))):
            dbe[level_index, setting], _, _ = ideal.convert(np.full(4, level), force1, force2)
    print(f"summed back-end codes: {dbe[:, :, 0].tolist()}", flush=True)
    assert dbe[0, 0, 0] - dbe[0, 1, 0] == 128
    assert pipeline.calibrate(ideal) == (2048, 1024)


def test_backend_quantizer():
    lsb = pipeline.BACKEND_LSB
    assert pipeline.backend(0.0) == 128
    assert pipeline.backend(-lsb / 2) == 127
    assert pipeline.backend(1.0) == 255
    assert pipeline.backend(-1.0) == 0


def test_sndr_rejects_bad_records():
    with pytest.raises(ValueError):
        spectrum.sndr_db(np.full(4096, np.nan), CYCLES)
    with pytest.raises(ValueError):
        spectrum.sndr_db(np.zeros(4096), CYCLES)
    with pytest.raises(ValueError):
        spectrum.sndr_db(spectrum.tone(CYCLES), 5000)
