#!/usr/bin/env python3
"""Run time of a bench deck"""

import os
import re
import sys

PATTERN = re.compile(r"^Total elapsed time \(seconds\) = (\S+)\s*$", re.M)


def run_seconds(text):
    """The last elapsed time that ngspice's rusage printed in a log."""
    found = PATTERN.findall(text)
    if not found:
        raise ValueError("the log has no elapsed time; the deck must end with 'rusage totalcputime'")
    try:
        seconds = float(found[-1])
    except ValueError:
        raise ValueError(f"elapsed time {found[-1]!r} is not a number") from None
    if not seconds >= 0:
        raise ValueError(f"elapsed time {seconds} is negative")
    return seconds


def main():
    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), "run.log")
    print(f"reading {path}", file=sys.stderr)
    with open(path) as handle:
        seconds = run_seconds(handle.read())
    print(f"run_seconds = {seconds:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as error:
        print(f"run_time: {error}", file=sys.stderr)
        sys.exit(1)
