#!/usr/bin/env python3
"""Crossing runs outside CI"""

import argparse
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

CONFIG = Path("build/dev_crossings.toml")
BENCHES = ("dco", "counter", "div8", "bbpd", "bbpd_core", "cml2cmos")

# Passives against the transistors, at the supply and temperature ends that hurt each range end most
CORNERS = [
    ("ss_rc_low_cold", "ss", 1.71, -40, "low"),
    ("ss_rc_low_hot", "ss", 1.89, 125, "low"),
    ("ff_rc_high_cold", "ff", 1.71, -40, "high"),
    ("ff_rc_high_hot", "ff", 1.89, 125, "high"),
]


def quoted(value):
    # write a TOML value from a parsed one
    if isinstance(value, str):
        return '"' + value.replace("\\", "\\\\").replace('"', '\\"') + '"'
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, list):
        return "[" + ", ".join(quoted(item) for item in value) + "]"
    return repr(value)


def write_config(benches):
    # copy the project's library, spice settings and benches, and the kit from the limits, without any row
    project = tomllib.loads(Path("signoff/pll.toml").read_text())
    limits = tomllib.loads(Path(project["include"]).read_text())
    lines = [f'kind = {quoted(limits["kind"])}', f'kit = {quoted(limits["kit"])}', "", "[models]"]
    lines += [f"{key} = {quoted(value)}" for key, value in limits["models"].items()]
    for table in ("library", "spice"):
        lines += ["", f"[{table}]"] + [f"{key} = {quoted(value)}" for key, value in project[table].items()]
    found = {bench["name"]: bench for bench in project["bench"]}
    for name in benches:
        if name not in found:
            raise SystemExit(f"no bench {name} in signoff/pll.toml")
        # Allow twice the CI time, because these runs share the machine with other work.
        bench = dict(found[name], minutes=2 * found[name].get("minutes", 3))
        lines += ["", "[[bench]]"] + [f"{key} = {quoted(value)}" for key, value in bench.items()]
    for name, process, vdd, temp, rc in CORNERS:
        lines += ["", "[[corner]]", f'name = "{name}"', f'process = "{process}"', f"vdd = {vdd}", f"temp = {temp}",
                  f'res = "{rc}"', f'cap = "{rc}"']
    CONFIG.parent.mkdir(parents=True, exist_ok=True)
    CONFIG.write_text("\n".join(lines) + "\n")


def run(bench, corner):
    # run one bench at one corner in its own folder and return its figure line
    out = Path(f"build/signoff/dev_crossings.{bench}.{corner}")
    print(f"start {bench} at {corner}", flush=True)
    result = subprocess.run(["signoff", "sim", str(CONFIG), bench, "--corner", corner, "-j", "1", "--out", str(out)],
                            capture_output=True, text=True)
    (out.parent / f"{out.name}.log").write_text(result.stdout + result.stderr)
    lines = [line for line in result.stdout.splitlines() if line.startswith(f"{bench} {corner}")]
    text = lines[-1] if lines else f"{bench} {corner}: no figures (exit {result.returncode}), see {out}.log"
    print(text, flush=True)
    return text


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--bench", action="append", choices=BENCHES, help="bench to run, dco if none is given")
    parser.add_argument("--jobs", type=int, default=2, choices=(1, 2))
    args = parser.parse_args()
    benches = args.bench or ["dco"]
    write_config(benches)
    subprocess.run(["signoff", "validate", str(CONFIG)], check=True)

    # run at most two simulations at a time
    jobs = [(bench, corner[0]) for bench in benches for corner in CORNERS]
    with ThreadPoolExecutor(args.jobs) as pool:
        results = list(pool.map(lambda job: run(*job), jobs))
    print("\n".join(results))
    return 0 if all("no figures" not in text for text in results) else 1


if __name__ == "__main__":
    sys.exit(main())
