# Interpolator INL without mismatch at one supply and temperature end of a corner
#
# signoff runs this bench at the four supply and temperature ends of slow and fast. It runs the interpolator's own
# bench deck (benches/interp.sp) with the DCO at the band and code that put it near 756.25 MHz at this corner's
# nominal supply and temperature, so that a unit tail that leaves saturation at an end shows as INL.

import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from benches import divider, loop, spicerun, waves  # noqa: E402


def setting(corner):
    """Band and DAC code of this corner, the divider bench's."""
    if corner not in divider.SETTINGS:
        raise spicerun.BenchError(f"no DCO setting for corner {corner}")
    return divider.SETTINGS[corner]


def report(inl, period):
    """Lines that the bench prints: the DCO frequency, each code's INL and the worst |INL| in ps."""
    inl = np.asarray(inl, dtype=float)
    if inl.size != 32 or not np.all(np.isfinite(inl)):
        raise spicerun.BenchError(f"the INL run gave {inl.size} codes, or codes without a figure, where 32 are needed")
    if not period > 0:
        raise spicerun.BenchError(f"the INL run gave a DCO period of {period}")
    lines = [f"interp_ends: DCO {1e-6 / period:.2f} MHz"]
    lines += [f"interp_ends: code {code:2d} INL {value * 1e12:+.2f} ps" for code, value in enumerate(inl)]
    lines.append(f"inl_ps = {np.max(np.abs(inl)) * 1e12:.3f}")
    return lines


def options(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("--search", action="store_true",
                        help="search the code for the channel from the divider's setting before the sweep")
    return parser.parse_args(list(argv))


def main(argv=()):
    arguments = options(argv)
    settings = spicerun.corner()
    band, code = setting(settings["name"])
    temp = os.environ.get("SIGNOFF_TEMP", "?")
    start = "search from" if arguments.search else "held at"
    print(f"interp_ends: {settings['name']} at {settings['vdd']} V and {temp} C, band {band}, {start} code {code}",
          flush=True)
    inl, period, seconds = loop.measure_inl(settings, band, code, search=arguments.search)
    print(f"interp_ends: INL run took {seconds:.0f} s", flush=True)
    print("\n".join(report(inl, period)))


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (spicerun.BenchError, waves.WaveformError, FileNotFoundError, ValueError) as error:
        print(f"interp_ends: {error}", file=sys.stderr)
        sys.exit(1)
