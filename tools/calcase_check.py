#!/usr/bin/env python3
"""Stage 1 weight of the converter with a known capacitor ratio, against the ratio's prediction."""

import re
import sys
from pathlib import Path

W1_NOMINAL = 256.0
RAMP_LIMIT_LSB = 2.0
W1_TOLERANCE_LSB = 1.0


def figures(text):
    """Figures printed as 'name = number' by the adc bench and its measurement."""
    found = {}
    for name, value in re.findall(r"\b(w1_lsb|w2_lsb|ramp_error_lsb|ramp_slope_codes_per_v)\s*=\s*(\S+)", text):
        try:
            found[name] = float(value.rstrip(","))
        except ValueError:
            raise ValueError(f"unreadable figure {name} = {value}") from None
    return found


def judge(found, ratio):
    """Reasons why the run does not show the weight moving with the capacitor ratio; empty when it does."""
    missing = [name for name in ("w1_lsb", "ramp_error_lsb") if name not in found]
    if missing:
        return [f"no figure {name}" for name in missing]
    reasons = []
    predicted = W1_NOMINAL * ratio
    if abs(found["w1_lsb"] - predicted) > W1_TOLERANCE_LSB:
        reasons.append(f"W1 {found['w1_lsb']:.3f} LSB, not within {W1_TOLERANCE_LSB:g} LSB of {predicted:.3f}")
    if found["ramp_error_lsb"] > RAMP_LIMIT_LSB:
        reasons.append(f"ramp error {found['ramp_error_lsb']:.3f} LSB, above {RAMP_LIMIT_LSB:g}")
    return reasons


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: calcase_check.py LOG RATIO")
    log, ratio = Path(sys.argv[1]), float(sys.argv[2])
    if not log.exists():
        sys.exit(f"calcase: {log} is missing")
    found = figures(log.read_text())
    reasons = judge(found, ratio)
    for name, value in found.items():
        print(f"calcase: {name} = {value:.6g}")
    print(f"calcase: predicted w1_lsb = {W1_NOMINAL * ratio:.6g}")
    if reasons:
        sys.exit("calcase: miss: " + "; ".join(reasons))
    print("calcase: W1 follows the capacitor ratio")


if __name__ == "__main__":
    main()
