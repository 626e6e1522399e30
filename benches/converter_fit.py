"""Converter fit: conversions of the PFD and vernier TDC at set widths"""

import math
import re
from collections import namedtuple
from concurrent.futures import ThreadPoolExecutor

import numpy as np

import fit_decks
from measure import MeasureError, crossings
from spice import ngspice, say
from waveforms import node_voltage, read_raw

TDC_WIDTHS_S = (30e-12, 250e-12, -250e-12)

# Boundary k is the width at which the signed word steps from k - 1 to k. The table holds the zero bin and
# the bins from it up to word +15, because Lock sits 10 codes above zero, the dither spans under one step
# below that and the loop wanders a few codes.
BOUNDARY_WORDS = range(0, 16)
NEAR_WORDS = (0, 1, 9, 10, 11)
FAR_BRACKET_S = 4e-12
NEAR_BRACKET_S = 1e-12
SIGN_BRACKET_S = 2e-12

# Search plan. A conversion narrows every boundary that it falls beside, and in runs of this fit alone on the
# schematic each took about 11 s of CPU at slow and 9 s at tt. A coarse sweep at FAR_BRACKET_S places every
# ordinary bin, and two passes then split only the brackets of the zero bin's edges, of Lock's bins and of
# the sign to their aims. Words -3 to +5 with a sweep one step apart and two passes to 3 ps took 349 to
# 648 s of CPU a corner in a loaded .ci/run. Words 0 to +15 took 519 s at tt (37 conversions), 661 s at
# slow (47) and 482 s at fast (38) in signoff sim runs of the model bench beside other runs. The sign
# decision only names the sign of a zero count, which the logic does not use, so it gets 2 ps.
# A pass runs in up to two decks side by side, one for every sixteen conversions or part, because each
# deck repeats its first width once unread: in a tt run on the schematic the first conversion from the
# operating point read a code low.
COARSE_SPACING_S = FAR_BRACKET_S
REFINE_PASSES = 2
DECKS = 2
DECK_CONVERSIONS = 16

# Pairs of a pass come this long after the slowest done of the three-point deck. In a slow run on the
# schematic a conversion near the sign decision's boundary took 0.12 ns more.
READ_MARGIN_S = 0.5e-9

# In a slow run on the schematic a width of 3.6 ps read 0 or +1 by the conversion before it, and the
# widths at the detector land up to 0.3 ps from those asked for. Readings may therefore cross by
# READ_NOISE_S, and a bracket meets its aim within it.
READ_NOISE_S = 0.5e-12

Conversion = namedtuple("Conversion", "width word positive latency")


# Reading conversions

def conversions(vectors, count, vdd):
    """Each pair's Conversion: t(div) - t(ref), signed count and sign read 100 ps after done rises,
    and done after the later edge"""
    half = vdd / 2
    time = vectors["time"]
    references = crossings(time, node_voltage(vectors, "ref"), half, "rise")
    divided = crossings(time, node_voltage(vectors, "div"), half, "rise")
    dones = crossings(time, node_voltage(vectors, "done"), half, "rise")
    if min(len(references), len(divided), len(dones)) < count:
        raise MeasureError(f"{len(references)} reference, {len(divided)} divided and {len(dones)} done edges "
                           f"for {count} conversions")
    found = []
    for index in range(count):
        later = max(references[index], divided[index])
        when = dones[index] + 100e-12
        if dones[index] <= later:
            raise MeasureError(f"done of conversion {index} rises before the pair's later edge")
        if index + 1 < count and when >= min(references[index + 1], divided[index + 1]):
            raise MeasureError(f"conversion {index} would be read after the next pair arrived")
        if when > time[-1]:
            raise MeasureError(f"the run ends before conversion {index} can be read")
        ones = sum(int(np.interp(when, time, node_voltage(vectors, f"therm{bit}")) > half) for bit in range(64))
        positive = bool(np.interp(when, time, node_voltage(vectors, "sign")) > half)
        found.append(Conversion(float(divided[index] - references[index]), ones if positive else -ones, positive,
                                float(dones[index] - later)))
    return found


# Uniform fit

def tdc_fit(found):
    """(step, offset) of word = round((t_div - t_ref + offset) / step), least squares over the conversions"""
    widths = np.array([item[0] for item in found])
    words = np.array([item[1] for item in found], dtype=float)
    if np.count_nonzero(widths > 0) < 2 or np.count_nonzero(widths < 0) < 1:
        raise MeasureError("two positive conversions and a negative one are needed")
    if np.any(np.sign(words) != np.sign(widths)):
        raise MeasureError(f"a conversion came out with the wrong sign: {found}")
    step, offset = np.linalg.lstsq(np.column_stack([words, -np.ones_like(words)]), widths, rcond=None)[0]
    if step <= 0:
        raise MeasureError(f"the converter step {step:.3g} s is not positive")
    return float(step), float(offset)


def sign_steps(found):
    """Step from the two positive conversions, and across zero from the widest of each sign"""
    positive = sorted((item[0], item[1]) for item in found if item[0] > 0)
    negative = min((item[0], item[1]) for item in found if item[0] < 0)
    if positive[-1][1] == positive[0][1]:
        raise MeasureError("the positive conversions gave one count")
    return {"positive": (positive[-1][0] - positive[0][0]) / (positive[-1][1] - positive[0][1]),
            "across": (positive[-1][0] - negative[0]) / (positive[-1][1] - negative[1])}


# Boundary table

def word_brackets(pairs, words):
    """{k: (widest width read below word k, narrowest read at k or above)} from (t_div - t_ref, signed word)
    pairs in any order, None on a side no conversion reached. A word may fall as the width rises by up to
    READ_NOISE_S, where the two ends of a bracket cross; further apart it fails."""
    checked = []
    for pair in pairs:
        if len(pair) != 2:
            raise MeasureError(f"{pair!r} is not a (width, signed word) pair")
        width, word = pair
        if isinstance(word, bool) or not isinstance(word, (int, np.integer)):
            raise MeasureError(f"word {word!r} at {width!r} is not a signed count")
        if not math.isfinite(width):
            raise MeasureError(f"width {width!r} is not finite")
        checked.append((float(width), int(word)))
    if not checked:
        raise MeasureError("no conversions")
    checked.sort()
    for width, word in checked:
        higher = [(other, read) for other, read in checked if other < width - READ_NOISE_S and read > word]
        if higher:
            raise MeasureError(f"word {higher[0][1]:+d} at {higher[0][0] * 1e12:.3f} ps but {word:+d} at {width * 1e12:.3f} ps")
    brackets = {}
    for word in words:
        below = [width for width, read in checked if read < word]
        above = [width for width, read in checked if read >= word]
        brackets[word] = (max(below) if below else None, min(above) if above else None)
    return brackets


def boundary_table(pairs, words=BOUNDARY_WORDS):
    """Boundaries of `words`, each the middle of its bracket, from (t_div - t_ref, signed word) pairs;
    every boundary needs a conversion on each side, and two that share a bracket fail"""
    words = list(words)
    if not words or words != list(range(words[0], words[0] + len(words))):
        raise MeasureError(f"the words {words} are not one run of codes")
    brackets = word_brackets(pairs, words)
    for word, (below, above) in brackets.items():
        if below is None or above is None:
            side = "below" if below is None else "at or above"
            raise MeasureError(f"no conversion read {side} word {word:+d}, so its boundary is not bracketed")
    for word in words[1:]:
        if brackets[word] == brackets[word - 1]:
            raise MeasureError(f"words {word - 1:+d} and {word:+d} share one bracket, so no conversion read {word - 1:+d}")
    boundaries = tuple((below + above) / 2 for below, above in brackets.values())
    return {"first_word": words[0], "boundaries_s": boundaries,
            "brackets_s": tuple(tuple(sorted(bracket)) for bracket in brackets.values())}


def sign_bracket(found):
    """(widest width read negative, narrowest read positive) from Conversions; the sign must rise once with
    the width, give or take READ_NOISE_S, where the two ends cross"""
    for item in found:
        if item.word and item.positive != (item.word > 0):
            raise MeasureError(f"word {item.word:+d} at {item.width * 1e12:.3f} ps carries the other sign")
    negative = [item.width for item in found if not item.positive]
    positive = [item.width for item in found if item.positive]
    if not negative or not positive:
        raise MeasureError("the sign needs conversions read negative and read positive")
    if max(negative) > min(positive) + READ_NOISE_S:
        raise MeasureError(f"read negative at {max(negative) * 1e12:.3f} ps but positive at {min(positive) * 1e12:.3f} ps")
    return max(negative), min(positive)


def widest_bracket(table):
    """(width, word) of the widest bracket in the table"""
    widths = [above - below for below, above in table["brackets_s"]]
    index = int(np.argmax(widths))
    return widths[index], table["first_word"] + index


def landing_error(found, asked):
    """Mean of the widths read less those asked for, which must agree within READ_NOISE_S"""
    if len(found) != len(asked) or not found:
        raise MeasureError(f"{len(found)} conversions for {len(asked)} widths asked for")
    errors = [item.width - width for item, width in zip(found, asked)]
    if not all(math.isfinite(error) for error in errors):
        raise MeasureError(f"a width landed at no finite distance from the one asked for: {errors}")
    if max(errors) - min(errors) > READ_NOISE_S:
        raise MeasureError("the widths landed " + ", ".join(f"{error * 1e12:+.2f}" for error in errors)
                           + " ps from those asked for, not by one lead")
    return float(np.mean(errors))


def slowest_done(found):
    if not found:
        raise MeasureError("no conversions to time")
    return max(item.latency for item in found)


def sign_boundary(bracket, table):
    """Middle of the sign's bracket, held within the zero bin where the word is 0"""
    boundaries, first = table["boundaries_s"], table["first_word"]
    low, high = boundaries[0 - first], boundaries[1 - first]
    return min(high, max(low, (bracket[0] + bracket[1]) / 2))


# Search

def aim(word):
    return NEAR_BRACKET_S if word in NEAR_WORDS else FAR_BRACKET_S


def coarse_widths(step, offset, words=BOUNDARY_WORDS, spacing=COARSE_SPACING_S):
    """Widths at most `spacing` apart, from a step below the uniform guess of the lowest boundary to a step
    above the highest, since the zero bin is wider than the others"""
    low = (words[0] - 1.5) * step - offset
    high = (words[-1] + 0.5) * step - offset
    return list(np.linspace(low, high, math.ceil((high - low) / spacing) + 1))


def next_widths(found, step, passes_left, words=BOUNDARY_WORDS):
    """Widths of the next pass: a step past an end not reached yet, and inside every bracket wider than its
    aim by more than READ_NOISE_S as many evenly spaced widths as reach the aim in the passes left. The
    widths land a few tenths of a picosecond from those asked for (up to 0.43 ps in the coarse sweep of a
    tt run on the schematic), which alone must not split a bracket. A bracket that two words share holds
    a word no conversion read, so it is split to NEAR_BRACKET_S: in a fast run on the schematic the 4 ps
    sweep stepped over words +2, +4 and +6, whose bins are narrower."""
    if passes_left < 1:
        raise MeasureError("no pass is left")
    brackets = word_brackets([(item.width, item.word) for item in found], words)
    widths = set()
    aims = {}
    for word, (below, above) in brackets.items():
        if below is None:
            widths.add(min(item.width for item in found) - step)
        elif above is None:
            widths.add(max(item.width for item in found) + step)
        else:
            aims[below, above] = min(aims.get((below, above), math.inf), aim(word))
    shared = [bracket for bracket in aims if list(brackets.values()).count(bracket) > 1]
    aims.update((bracket, NEAR_BRACKET_S) for bracket in shared)
    sign = sign_bracket(found)
    aims[sign] = min(aims.get(sign, math.inf), SIGN_BRACKET_S)
    for (below, above), target in aims.items():
        if above - below > target + READ_NOISE_S:
            parts = max(2, math.ceil(((above - below) / target) ** (1 / passes_left) - 1e-9))
            widths.update(below + (above - below) * part / parts for part in range(1, parts))
    return sorted(widths)


def unmet(found, words=BOUNDARY_WORDS):
    """Boundaries (and the sign) whose brackets are still wider than their aims"""
    brackets = word_brackets([(item.width, item.word) for item in found], words)
    wide = [f"{word:+d}" for word, (below, above) in brackets.items()
            if below is None or above is None or above - below > aim(word) + READ_NOISE_S
            or list(brackets.values()).count((below, above)) > 1]
    below, above = sign_bracket(found)
    if above - below > SIGN_BRACKET_S + READ_NOISE_S:
        wide.append("sign")
    return wide


# Runs

def converter_range(netlist):
    """Thermometer outputs of the converter in the netlist, one code each per sign"""
    match = re.search(r"(?im)^\.subckt\s+vernier_tdc\s+(.*)$", netlist)
    if not match:
        raise MeasureError("the netlist has no vernier_tdc")
    return len(re.findall(r"\btherm\d+\b", match[1]))


def clock_to_output(vectors, vdd):
    """Delay of the code register flop from its clock's rise to its output's, both at mid-supply"""
    clock = crossings(vectors["time"], node_voltage(vectors, "register_clock"), vdd / 2, "rise")
    output = crossings(vectors["time"], node_voltage(vectors, "register_q"), vdd / 2, "rise")
    if len(clock) != 1 or len(output) != 1 or output[0] <= clock[0]:
        raise MeasureError(f"the code register flop gave {len(clock)} clock and {len(output)} output rises")
    return float(output[0] - clock[0])


def deck_run(setting, name, widths, latency, lead):
    """Conversions of the widths in one deck, after an unread repeat of the first"""
    slot = latency + READ_MARGIN_S + max(abs(width) for width in widths)
    deck, file = fit_decks.converter(setting, name, [widths[0]] + list(widths), slot, slot, lead)
    ngspice(setting, name, deck)
    return conversions(read_raw(setting.folder / file), len(widths) + 1, setting.vdd)[1:]


def pass_run(setting, name, widths, latency, lead):
    decks = min(DECKS, math.ceil(len(widths) / DECK_CONVERSIONS))
    chunks = [list(chunk) for chunk in np.array_split(sorted(widths), decks)]
    with ThreadPoolExecutor(decks) as pool:
        jobs = [pool.submit(deck_run, setting, f"{name}_{index}", chunk, latency, lead)
                for index, chunk in enumerate(chunks)]
        return [item for job in jobs for item in job.result()]


def boundary_search(run, step, offset):
    """Conversions of the coarse pass and the refining passes, and the count of each pass;
    run(name, widths) gives a pass's Conversions"""
    found, counts = [], []
    widths = coarse_widths(step, offset)
    for number in range(REFINE_PASSES + 1):
        found += run(f"fit_tdc_pass{number}", widths)
        counts.append(len(widths))
        if number == REFINE_PASSES:
            break
        widths = next_widths(found, step, REFINE_PASSES - number)
        say(f"converter pass {number}: {counts[-1]} conversions, {len(widths)} next")
        if not widths:
            break
    wide = unmet(found)
    if wide:
        raise MeasureError(f"after {len(counts)} passes the boundaries {', '.join(wide)} are not within their aims")
    return found, counts


def converter_run(setting, lead):
    """Step, offset, boundaries and timing of the converter; lead is the reference_dither cell's delay at
    level 0, by which the reference source leads the widths asked for"""
    # three-point step and offset, the register flop and the slowest done
    widths = (TDC_WIDTHS_S[0],) + TDC_WIDTHS_S
    deck, file = fit_decks.converter(setting, "fit_tdc", widths, lead_s=lead)
    ngspice(setting, "fit_tdc", deck)
    vectors = read_raw(setting.folder / file)
    found = conversions(vectors, len(widths), setting.vdd)[1:]
    step, offset = tdc_fit(found)
    latency = slowest_done(found)

    # Trim the lead by how far the three widths landed from those asked for. In a tt run on the schematic
    # the cell's level-0 delay led the reference 9.7 ps too far, and the passes' widths, which split
    # brackets of the widths read, then missed them.
    lead -= landing_error(found, TDC_WIDTHS_S)

    # boundaries through zero and the bins of Lock
    searched, counts = boundary_search(lambda name, widths: pass_run(setting, name, widths, latency, lead), step,
                                       offset)
    table = boundary_table([(item.width, item.word) for item in searched])
    bracket = sign_bracket(searched)
    return {"found": found, "step_s": step, "offset_s": offset, "steps": sign_steps(found), "lead_s": lead,
            "register_s": clock_to_output(vectors, setting.vdd), "latency_s": latency, "table": table,
            "sign_s": sign_boundary(bracket, table), "sign_bracket_s": bracket, "counts": counts}
