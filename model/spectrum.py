"""Sinpa coherent spectrum and SNDR"""

from math import gcd

import numpy as np

SAMPLE_RATE = 10e6
RECORD = 4096
FULL_SCALE = 0.6


def coherent_cycles(frequency, record=RECORD, rate=SAMPLE_RATE):
    """Odd cycle count coprime to the record, nearest to the wanted frequency."""
    target = frequency / rate * record
    candidates = [cycles for cycles in range(1, record // 2) if cycles % 2 == 1 and gcd(cycles, record) == 1]
    return min(candidates, key=lambda cycles: (abs(cycles - target), cycles))


def tone(cycles, level_db=-0.5, record=RECORD, phase=0.3):
    """Differential input samples of a coherent sine at level_db below full scale."""
    amplitude = FULL_SCALE * 10 ** (level_db / 20)
    return amplitude * np.sin(2 * np.pi * cycles * np.arange(record) / record + phase)


def power_spectrum(samples):
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or samples.size < 16 or not np.all(np.isfinite(samples)):
        raise ValueError("a spectrum needs a finite one-dimensional record of at least 16 samples")
    bins = np.abs(np.fft.rfft(samples - samples.mean())) ** 2
    bins[0] = 0
    return bins


def sndr_db(samples, cycles):
    """Signal to noise and distortion of a coherent record, the signal in its own bin."""
    bins = power_spectrum(samples)
    if not 0 < cycles < bins.size - 1:
        raise ValueError(f"signal bin {cycles} is outside the spectrum")
    signal = bins[cycles]
    rest = bins.sum() - signal
    if signal <= 0 or rest <= 0:
        raise ValueError("the record has no signal or no noise")
    return 10 * np.log10(signal / rest)


def ideal_sndr_db(bits, level_db=-0.5):
    return 6.02 * bits + 1.76 + level_db
