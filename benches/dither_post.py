"""Reference dither figures"""

import os
import pathlib
import sys

from dither_fit import edge_readings, level_delays, repeat_spread, spacing
from measure import MeasureError
from waveforms import read_raw


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    path = folder / "reference_dither.raw"
    print(f"reading {path}", file=sys.stderr)
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        readings, falls = edge_readings(read_raw(path), vdd)
        rising = level_delays(readings)
        smallest = spacing(rising)
        spread = repeat_spread(readings)
    except (MeasureError, OSError, KeyError, ValueError) as error:
        print(f"dither_post: {error!r}", file=sys.stderr)
        return 1
    for level in range(1, len(rising)):
        print(f"dither_delay{level}_ps = {rising[level] * 1e12:.4f}")
    print(f"dither_span_ps = {rising[-1] * 1e12:.4f}")
    print(f"dither_spacing_ps = {smallest * 1e12:.4f}")
    print(f"dither_fall_range_ps = {(max(falls) - min(falls)) * 1e12:.4f}")
    print(f"dither_repeat_ps = {spread * 1e12:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
