"""DCO coverage figures"""

import os
import pathlib
import sys

from measure import MeasureError, dco_coverage, read_table


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    path = folder / "dco_codes.txt"
    print(f"reading {path}", file=sys.stderr)
    try:
        figures = dco_coverage(read_table(path, 3))
    except (MeasureError, OSError) as error:
        print(f"dco_post: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
