"""Waveform and table measurements"""

import math

import numpy as np


class MeasureError(ValueError):
    """The input cannot give the figure asked for."""


def _finite_pairs(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or len(time) < 2:
        raise MeasureError("time and value must be equal 1-D arrays of two or more points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasureError("waveform holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time must rise strictly")
    return time, value


def crossings(time, value, level, edge="rise"):
    """Times at which value crosses level, interpolated linearly between points"""
    if edge not in ("rise", "fall", "both"):
        raise MeasureError(f"edge is rise, fall or both, not {edge!r}")
    time, value = _finite_pairs(time, value)
    above = value >= level
    index = np.nonzero(above[1:] != above[:-1])[0]
    rising = above[index + 1]
    if edge == "rise":
        index = index[rising]
    elif edge == "fall":
        index = index[~rising]
    before, after = value[index], value[index + 1]
    share = (level - before) / (after - before)
    return time[index] + share * (time[index + 1] - time[index])


def period(time, value, level, edge="rise", count=None):
    """Mean period from the first edge to the last (or the last `count` periods)"""
    edges = crossings(time, value, level, edge)
    if count is not None:
        if count < 1:
            raise MeasureError("count must be at least one period")
        edges = edges[-(count + 1):]
        if len(edges) < count + 1:
            raise MeasureError(f"only {len(edges)} edges, {count + 1} needed")
    if len(edges) < 2:
        raise MeasureError("fewer than two edges, so no period")
    return (edges[-1] - edges[0]) / (len(edges) - 1)


def frequency(time, value, level, edge="rise", count=None):
    return 1.0 / period(time, value, level, edge, count)


def read_table(path, columns):
    """Rows of numbers from a text file, each with exactly `columns` values"""
    rows = []
    with open(path) as stream:
        for number, line in enumerate(stream, 1):
            words = line.split()
            if not words:
                continue
            if len(words) != columns:
                raise MeasureError(f"{path}:{number}: {len(words)} values, {columns} expected")
            try:
                values = [float(word) for word in words]
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a number in {line.strip()!r}") from None
            if not all(math.isfinite(value) for value in values):
                raise MeasureError(f"{path}:{number}: value not finite")
            rows.append(values)
    if not rows:
        raise MeasureError(f"{path}: no rows")
    return rows


def dco_coverage(rows, banks=64, fine_top=511):
    """fmin_ghz, fmax_ghz and overlap_pct from (bank, fine, frequency) rows at both fine ends"""
    table = {}
    for bank, fine, hertz in rows:
        key = (int(bank), int(fine))
        if key != (bank, fine) or key[1] not in (0, fine_top) or not 0 <= key[0] < banks:
            raise MeasureError(f"unexpected code bank {bank} fine {fine}")
        if key in table:
            raise MeasureError(f"bank {key[0]} fine {key[1]} measured twice")
        if hertz <= 0:
            raise MeasureError(f"bank {key[0]} fine {key[1]}: frequency {hertz} is not positive")
        table[key] = hertz
    missing = [(bank, fine) for bank in range(banks) for fine in (0, fine_top) if (bank, fine) not in table]
    if missing:
        raise MeasureError(f"{len(missing)} codes missing, first bank {missing[0][0]} fine {missing[0][1]}")
    overlaps = []
    for bank in range(banks - 1):
        step = table[bank + 1, 0] - table[bank, 0]
        if step <= 0:
            raise MeasureError(f"bank {bank + 1} is not above bank {bank}")
        overlaps.append((table[bank, fine_top] - table[bank + 1, 0]) / step * 100.0)
    return {
        "fmin_ghz": table[0, 0] / 1e9,
        "fmax_ghz": table[banks - 1, fine_top] / 1e9,
        "overlap_pct": min(overlaps),
    }


def bin_widths(boundaries):
    """Widths between successive code boundaries, which must rise"""
    edges = np.asarray(boundaries, dtype=float)
    if edges.ndim != 1 or len(edges) < 2 or not np.all(np.isfinite(edges)):
        raise MeasureError("two or more finite boundaries are needed")
    widths = np.diff(edges)
    if np.any(widths <= 0):
        worst = int(np.argmin(widths))
        raise MeasureError(f"boundaries do not rise between codes {worst} and {worst + 1} (missing code)")
    return widths


def widest_bin(boundaries):
    """(width, index) of the widest bin"""
    widths = bin_widths(boundaries)
    index = int(np.argmax(widths))
    return float(widths[index]), index


def code_density(codes, lowest, highest):
    """Bin widths in units of the mean bin from the codes of a uniform sweep, end codes left out"""
    codes = np.asarray(codes)
    if codes.ndim != 1 or len(codes) == 0:
        raise MeasureError("no codes")
    if not np.issubdtype(codes.dtype, np.integer):
        if not np.all(np.isfinite(codes)) or np.any(codes != np.round(codes)):
            raise MeasureError("codes must be integers")
        codes = codes.astype(int)
    if highest - lowest < 2:
        raise MeasureError("the range needs an inner code")
    counts = np.bincount(codes - lowest, minlength=highest - lowest + 1)[: highest - lowest + 1]
    inner = counts[1:-1]
    if inner.sum() == 0:
        raise MeasureError("no hits on inner codes")
    return inner / inner.mean()


def stays_within(words, limit, window):
    """1 when each of the last `window` words lies within +/- limit, else 0"""
    words = list(words)
    if window < 1:
        raise MeasureError("window must be at least one word")
    if len(words) < window:
        raise MeasureError(f"{len(words)} words, {window} needed")
    return int(all(abs(word) <= limit for word in words[-window:]))


def supply_power(currents, volts):
    """Power in watts drawn from supplies, given each source's mean current into its + node (negative when it delivers)"""
    if set(currents) != set(volts):
        raise MeasureError(f"currents for {sorted(currents)} but voltages for {sorted(volts)}")
    total = 0.0
    for name, current in currents.items():
        if not (math.isfinite(current) and math.isfinite(volts[name])):
            raise MeasureError(f"supply {name} has no finite current or voltage")
        total += -current * volts[name]
    return total


def word_boundaries(conversions):
    """{word k: (boundary, below, above)} from (width, signed word) conversions in any order

    Boundary k is the width at which the word steps from k - 1 to k, placed in the middle of the two
    neighbouring widths that read below k and at or above it. A word that falls as the width rises fails.
    """
    rows = []
    for row in conversions:
        if len(row) != 2:
            raise MeasureError(f"{row!r} is not a (width, word) pair")
        width, word = float(row[0]), row[1]
        if not math.isfinite(width) or not math.isfinite(float(word)) or word != int(word):
            raise MeasureError(f"conversion {row!r} has no finite width and whole word")
        rows.append((width, int(word)))
    if len(rows) < 2:
        raise MeasureError(f"{len(rows)} conversions, so no boundary")
    rows.sort()
    found = {}
    for (width, word), (next_width, next_word) in zip(rows, rows[1:]):
        if next_word < word:
            raise MeasureError(f"word {word:+d} at {width * 1e12:.3f} ps but {next_word:+d} at {next_width * 1e12:.3f} ps")
        if next_word > word and next_width == width:
            raise MeasureError(f"words {word:+d} and {next_word:+d} at one width, {width * 1e12:.3f} ps")
        for step in range(word + 1, next_word + 1):
            found[step] = ((width + next_width) / 2, width, next_width)
    if not found:
        raise MeasureError("every conversion read one word, so no boundary")
    return found


def tdc_bins(taps, bounds, stages=64):
    """{word: (width, measured)} of the converter's bins of words -(stages - 1) to stages - 1

    taps holds (stage, start time, stop time) rows of one long positive conversion, and stage k's boundary
    is predicted at start minus stop. Both signs use the same lines and samplers, so bin -w is predicted
    as wide as bin +w. bounds holds (word, boundary) rows of one run of words that takes in both edges
    of the zero bin; boundary k is the width at which the signed word steps from k - 1 to k. A bin is
    measured when both its edges are, and the zero bin only ever is.
    """
    predicted = {}
    for stage, start, stop in taps:
        if stage != int(stage) or not 0 <= stage < stages:
            raise MeasureError(f"tap row for stage {stage} is outside 0..{stages - 1}")
        if int(stage) in predicted:
            raise MeasureError(f"stage {int(stage)} has two tap rows")
        predicted[int(stage)] = start - stop
    if len(predicted) != stages:
        missing = sorted(set(range(stages)) - set(predicted))
        raise MeasureError(f"{len(missing)} stages have no tap row, first {missing[0]}")

    measured = {}
    for word, boundary in bounds:
        if word != int(word) or not -stages < word <= stages:
            raise MeasureError(f"boundary row for word {word} is outside {1 - stages}..{stages}")
        if int(word) in measured:
            raise MeasureError(f"word {int(word)} has two boundary rows")
        if not math.isfinite(boundary):
            raise MeasureError(f"boundary of word {int(word)} is not finite")
        measured[int(word)] = boundary
    if 0 not in measured or 1 not in measured:
        raise MeasureError("both edges of the zero bin (boundaries 0 and +1) must be measured")
    words = sorted(measured)
    if words != list(range(words[0], words[-1] + 1)):
        gap = next(word for word in range(words[0], words[-1] + 1) if word not in measured)
        raise MeasureError(f"no boundary for word {gap:+d} inside the measured run")
    for word in words[1:]:
        if measured[word] < measured[word - 1]:
            raise MeasureError(f"boundary {word:+d} lies below boundary {word - 1:+d}")

    bins = {}
    for word in range(1 - stages, stages):
        if word in measured and word + 1 in measured:
            bins[word] = (measured[word + 1] - measured[word], True)
        elif word:
            size = abs(word)
            bins[word] = (predicted[size] - predicted[size - 1], False)
    for word, (width, measured_bin) in bins.items():
        if width <= 0 and not measured_bin:
            raise MeasureError(f"bin {word:+d} has no width ({width:.3g} s), a missing code")
    return bins
