#!/usr/bin/env python3
"""Counter strobe timing, duty and supply figures"""

import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import run_time  # noqa: E402

NAMES = ("clk_period", "count_length", "fdiv_delay", "fdiv_fall", "load_rise", "load_fall", "supply")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def read_measures(text):
    values = {}
    for name in NAMES:
        match = re.search(r"^%s\s*=\s*(%s)(?:\s|$)" % (name, NUMBER), text, re.MULTILINE)
        if not match:
            raise ValueError(f"measure {name} missing or unreadable")
        values[name] = float(match.group(1))
    return values


def figures(values):
    period = values["clk_period"]
    count = values["count_length"]
    if period <= 0 or count <= 0:
        raise ValueError("clock period and count length must be positive")

    # order of the edges inside one count
    high = values["fdiv_fall"] - values["fdiv_delay"]
    strobe = values["load_fall"] - values["load_rise"]
    if values["fdiv_delay"] <= 0 or high <= 0 or strobe <= 0 or values["load_rise"] <= values["fdiv_delay"]:
        raise ValueError("edges out of order: fdiv rise, load rise, load fall, fdiv fall")

    return {
        "fdiv_delay_ps": values["fdiv_delay"] * 1e12,
        "load_rise_periods": values["load_rise"] / period,
        "load_high_periods": strobe / period,
        "fdiv_high_pct": 100 * high / count,
        "idd_ua": -values["supply"] * 1e6,
    }


def main(argv):
    log = Path(argv[1]) if len(argv) > 1 else Path(os.environ["SIGNOFF_DIR"]) / "run.log"
    print(f"reading {log}", file=sys.stderr)
    text = log.read_text()
    for name, value in figures(read_measures(text)).items():
        print(f"{name} = {value:.4g}")
    print(f"run_seconds = {run_time.run_seconds(text):.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
