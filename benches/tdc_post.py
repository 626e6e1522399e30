"""Converter bin figures"""

import os
import pathlib
import sys

from measure import MeasureError, read_table, tdc_bins, word_boundaries

# bins that Lock uses around word +10, and those of the zero bin's neighbours
LOCK_BINS = range(-2, 15)


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    print(f"reading {folder / 'tdc_taps.txt'} and {folder / 'tdc_conversions.txt'}", file=sys.stderr)
    try:
        taps = read_table(folder / "tdc_taps.txt", 3)
        conversions = read_table(folder / "tdc_conversions.txt", 2)
        boundaries = word_boundaries(conversions)
        bins = tdc_bins(taps, [(word, found[0]) for word, found in boundaries.items()])
        missing = [word for word in LOCK_BINS if not bins[word][1]]
        if missing:
            raise MeasureError(f"bins {missing[0]:+d} to {missing[-1]:+d} were not measured")
    except (MeasureError, OSError) as error:
        print(f"tdc_post: {error}", file=sys.stderr)
        return 1

    # list the measured bins, then name the widest of each kind
    measured = sorted(word for word, (_, is_measured) in bins.items() if is_measured)
    for word in measured:
        below, above = boundaries[word], boundaries[word + 1]
        print(f"bin {word:+d}: {bins[word][0] * 1e12:.2f} ps measured, from {below[0] * 1e12:.2f} ps "
              f"(read {below[1] * 1e12:.2f} to {below[2] * 1e12:.2f}) to {above[0] * 1e12:.2f} ps "
              f"(read {above[1] * 1e12:.2f} to {above[2] * 1e12:.2f})", file=sys.stderr)
    predicted = [word for word, (_, is_measured) in bins.items() if not is_measured]
    widest_predicted = max(predicted, key=lambda word: (bins[word][0], word))
    print(f"bins {min(predicted):+d} to {measured[0] - 1:+d} and {measured[-1] + 1:+d} to {max(predicted):+d} predicted "
          f"from the taps, the widest {widest_predicted:+d} at {bins[widest_predicted][0] * 1e12:.2f} ps", file=sys.stderr)

    # resolution: the widest bracket at the zero bin's edges and elsewhere in the Lock bins
    brackets = {word: boundaries[word][2] - boundaries[word][1] for word in range(LOCK_BINS[0], LOCK_BINS[-1] + 2)}
    zero_edges = max(brackets[0], brackets[1])
    others = max(bracket for word, bracket in brackets.items() if word not in (0, 1))

    widest = max(bins, key=lambda word: (bins[word][0], bins[word][1], word))
    print(f"step_ps = {bins[widest][0] * 1e12:.4f}")
    print(f"zero_bin_ps = {bins[0][0] * 1e12:.4f}")
    print(f"widest_bin = {widest}")
    print(f"widest_measured = {int(bins[widest][1])}")
    print(f"bins_measured = {len(measured)}")
    print(f"lowest_measured_bin = {measured[0]}")
    print(f"highest_measured_bin = {measured[-1]}")
    print(f"zero_edge_bracket_ps = {zero_edges * 1e12:.4f}")
    print(f"bracket_ps = {others * 1e12:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
