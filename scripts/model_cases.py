#!/usr/bin/env python3
"""Synthetic model inputs"""

import math
import sys
from pathlib import Path

CASES = Path(__file__).resolve().parent.parent / "tests" / "cases"
NOISE = CASES / "model_noise_synthetic.txt"
INL = CASES / "model_inl_synthetic.txt"

# Stage noise over the cycle, largest while the stage switches
STAGE_SHAPE = (1.6, 1.3, 0.8, 0.4, 0.4, 0.8, 1.3, 1.6)


def noise_text():
    lines = [
        "# Synthetic DCO noise sources in the shape of a four-stage ring, near -95 dBc/Hz at 1 MHz from 756.25 MHz, "
        "not measured",
        "# Written by scripts/model_cases.py for the model's tests and its first figures, until the ISF and .noise "
        "runs exist",
        "# source name count q_max_c, isf n real imag, bias phase_rad white_a2_hz flicker_a2",
        "source stage_pair 8 1.0e-13",
        "isf 0 0.06 0.0", "isf 1 0.0 -0.45", "isf 2 0.10 0.0", "isf 3 0.0 0.05",
    ]
    for k, share in enumerate(STAGE_SHAPE):
        lines.append(f"bias {k * math.pi / 4:.6f} {1.8e-22 * share:.4e} {5.0e-16 * share:.4e}")
    lines += ["source starving 4 1.0e-13", "isf 0 0.12 0.0", "isf 1 0.30 0.0", "bias 0.0 3.2e-22 1.0e-15"]
    return "\n".join(lines) + "\n"


def inl_text():
    lines = ["# Synthetic interpolator INL for the model's tests, a sine of 8 ps peak over the 32 codes, not measured",
             "# Written by scripts/model_cases.py", "# inl_ps code value"]
    lines += [f"inl_ps {code} {8 * math.sin(2 * math.pi * code / 32 + 0.3):+.3f}" for code in range(32)]
    return "\n".join(lines) + "\n"


def main():
    for path, text in ((NOISE, noise_text()), (INL, inl_text())):
        path.write_text(text)
        print(f"wrote {path.relative_to(CASES.parent.parent)}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
