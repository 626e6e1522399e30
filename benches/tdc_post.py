"""Converter bin figures"""

import os
import pathlib
import sys

from measure import MeasureError, read_table, tdc_bins


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    print(f"reading {folder / 'tdc_taps.txt'} and {folder / 'tdc_bounds.txt'}", file=sys.stderr)
    try:
        taps = read_table(folder / "tdc_taps.txt", 3)
        bounds = read_table(folder / "tdc_bounds.txt", 2)
        widths, measured = tdc_bins(taps, bounds)
    except (MeasureError, OSError) as error:
        print(f"tdc_post: {error}", file=sys.stderr)
        return 1
    widest = max(range(len(widths)), key=lambda index: widths[index])
    print(f"step_ps = {widths[widest] * 1e12:.4f}")
    print(f"widest_bin = {widest}")
    print(f"bins_measured = {sum(measured)}")
    print(f"widest_measured = {int(measured[widest])}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
