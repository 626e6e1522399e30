"""Loop physics"""

import bisect
import math
import random

from .parameters import DITHER_LEVELS, DIVIDE, LOCK_OFFSET_CODES, REFERENCE_HZ

TIMEOUT_S = 26.7e-9    # divider restart without a reference edge


class Oscillator:
    """DCO phase in cycles, with the tank following each code after code_update_s

    The tank is still until dco_start_s after enable (time zero), the bandgap's and the core's start-up,
    so no phase builds up before it.
    """

    def __init__(self, params, bank, fine, temp_c=None):
        self.params = params
        self.temp_c = params.temp_c if temp_c is None else temp_c
        self.bank = bank
        self.fine = fine
        self.phase = 0.0
        self.time = 0.0
        self.frequency = self.tuned(bank, fine)
        self.delay_s = 0.0

    # f(bank, fine, T)
    def tuned(self, bank, fine):
        p = self.params
        offset = fine - 256
        nominal = p.bank_hz[bank] + p.fine_hz_per_code[bank] * offset + p.curvature_hz * offset ** 2
        return nominal * (1 + p.dco_tc_ppm_per_c * 1e-6 * (self.temp_c - p.temp_c))

    # Phase up to a time
    def advance(self, time):
        self.phase += self.running(time) * self.frequency
        self.time = time

    # Time the tank runs from the present time to a later one
    def running(self, time):
        return max(0.0, time - max(self.time, self.params.dco_start_s))

    # New codes reach the tank
    def retune(self, time, bank, fine):
        self.advance(time)
        if (bank, fine) != (self.bank, self.fine):
            self.delay_s += self.params.update_phase_step_s
            if bank == self.bank and min(fine, self.fine) <= 255 < max(fine, self.fine):
                self.delay_s += self.params.update_carry_step_s
        self.bank, self.fine = bank, fine
        self.frequency = self.tuned(bank, fine)

    # Time at which the phase reaches a count, at the present frequency
    def reach(self, phase):
        return max(self.time, self.params.dco_start_s) + (phase - self.phase) / self.frequency + self.delay_s


class Divider:
    """CML /2 and TSPC /16 with the reference-timed restart"""

    def __init__(self, oscillator, first_rise):
        self.oscillator = oscillator
        self.next_count = oscillator.phase + oscillator.running(first_rise) * oscillator.frequency
        self.high = False
        self.holding = False
        self.armed = False
        self.seen = False
        self.restart_offset_s = None

    # Next edge time of clk_div
    def next_edge(self):
        if self.holding:
            return math.inf
        return self.oscillator.reach(self.next_count)

    # Align at a falling edge arms the hold only once while it stays high, as the divider's seen flop does
    def align_at_fall(self, align):
        self.armed = align and not self.seen
        self.seen = align

    # Toggle the output; a falling edge with align armed holds the output low
    def toggle(self):
        self.high = not self.high
        self.next_count += DIVIDE / 2
        if not self.high and self.armed:
            self.holding = True

    # Next count on the output's 2.4 GHz grid, two DCO cycles a period in step with clk_div, at or after a count
    def grid_after(self, count):
        return self.next_count + 2 * math.ceil((count - self.next_count) / 2)

    # Output phase, which lags the tank by the code updates' summed edge shift
    def output_phase(self, time):
        oscillator = self.oscillator
        oscillator.advance(time)
        return oscillator.phase - oscillator.delay_s * oscillator.frequency

    # Restart on a reference edge: the first rise is the first 2.4 GHz edge restart_delay_s or more after it.
    # A set first phase error instead places the rise that far after the edge, or when negative that far
    # ahead of the next one.
    def restart(self, time):
        output = self.output_phase(time)
        frequency = self.oscillator.frequency
        error = self.restart_offset_s
        if error is None:
            self.next_count = self.grid_after(output + self.oscillator.params.restart_delay_s * frequency)
        elif error < 0:
            self.next_count = output + (error + DIVIDE / frequency) * frequency
        else:
            self.next_count = output + error * frequency
        self.restart_offset_s = None
        self.holding = False
        self.armed = False

    # Restart with no reference edge, on the first 2.4 GHz edge after the hold timer's end
    def time_out(self, time):
        self.next_count = self.grid_after(self.output_phase(time))
        self.restart_offset_s = None
        self.holding = False
        self.armed = False


class Reference:
    """Reference edges: nominal, phase step, loss, late last edge, runt, return off frequency"""

    def __init__(self):
        self.period = 1 / REFERENCE_HZ
        self.segments = []
        self.extra = []
        self.late = {}

    # Present from start to stop with a fractional frequency offset and phase (s)
    def present(self, start_s, stop_s=math.inf, offset_ppm=0.0, phase_s=0.0):
        self.segments = [s for s in self.segments if s[1] <= start_s] + [(start_s, stop_s, offset_ppm, phase_s)]

    # Remove every edge after a time
    def lose(self, time):
        kept = []
        for start, stop, offset, phase in self.segments:
            if start < time:
                kept.append((start, min(stop, time), offset, phase))
        self.segments = kept

    # Shift the whole later edge train by a phase step
    def step(self, time, step_s):
        segments = []
        for start, stop, offset, phase in self.segments:
            if stop <= time:
                segments.append((start, stop, offset, phase))
            elif start >= time:
                segments.append((start, stop, offset, phase + step_s))
            else:
                segments.append((start, time, offset, phase))
                segments.append((time + min(step_s, 0.0), stop, offset, phase + step_s))
        self.segments = segments

    # Delay one edge
    def delay_edge(self, edge_time, late_s):
        self.late[round(edge_time * 1e15)] = late_s

    # Add a short pulse
    def runt(self, time):
        self.extra.append(time)

    # First rising edge strictly after a time
    def next_edge(self, time):
        best = math.inf
        for start, stop, offset, phase in self.segments:
            period = self.period / (1 + offset * 1e-6)
            first = max(start, time)
            if first >= stop or math.isinf(first):
                continue
            index = math.floor((first - phase) / period) + 1
            while True:
                edge = phase + index * period
                if edge >= stop:
                    break
                if edge >= start and edge + self.late.get(round(edge * 1e15), 0.0) > time:
                    best = min(best, edge + self.late.get(round(edge * 1e15), 0.0))
                    break
                index += 1
        for edge in self.extra:
            if time < edge < best:
                best = edge
        return best


class PhaseDetector:
    """PFD of two flops with the vernier TDC on its pulse, behind the reference dither cell"""

    def __init__(self, params):
        self.params = params
        self.edges = self.boundaries(params)
        self.delays = self.dither_delays(params)
        self.up = False
        self.down = False
        self.opened = 0.0
        self.last_lateness = 0.0
        self.reference_delay_s = 0.0

    # Boundaries of words -range + 1 to +range: the measured table, then steps of tdc_step_s out to either end
    @staticmethod
    def boundaries(params):
        table = tuple(params.tdc_boundaries_s)
        if not table:
            return ()
        first, last, top = params.tdc_first_word, params.tdc_first_word + len(table) - 1, params.tdc_range_codes
        if not all(math.isfinite(edge) for edge in table) or any(b <= a for a, b in zip(table, table[1:])):
            raise ValueError(f"TDC boundaries must be finite and rise strictly: {table}")
        if first > 0 or last < 1:
            raise ValueError(f"a TDC table of words {first:+d} to {last:+d} does not hold both edges of the zero bin")
        if first - 1 < -top or last > top:
            raise ValueError(f"a TDC table of words {first:+d} to {last:+d} runs past the range of {top} codes")
        if not table[-first] <= params.tdc_sign_boundary_s <= table[1 - first]:
            raise ValueError(f"the sign boundary {params.tdc_sign_boundary_s:.3g} s lies outside the zero bin")
        if not params.tdc_step_s > 0:
            raise ValueError(f"the TDC step {params.tdc_step_s!r} s is not positive")
        below = [table[0] - params.tdc_step_s * count for count in range(first + top - 1, 0, -1)]
        above = [table[-1] + params.tdc_step_s * count for count in range(1, top - last + 1)]
        return tuple(below) + table + tuple(above)

    # Dither delays by level, each relative to level 0
    @staticmethod
    def dither_delays(params):
        delays = tuple(params.dither_delays_s)
        if not delays:
            return ()
        if len(delays) != DITHER_LEVELS or not all(isinstance(value, (int, float)) and math.isfinite(value)
                                                   for value in delays):
            raise ValueError(f"the dither needs {DITHER_LEVELS} finite delays, level 0 first: {delays!r}")
        if delays[0] != 0:
            raise ValueError(f"the dither delays are relative to level 0, whose delay is {delays[0]!r}")
        return delays

    # Delay of the reference at the PFD for a dither level
    def delay_of(self, level):
        if level == 0:
            return 0.0
        if not self.delays:
            raise ValueError(f"the logic set dither level {level} but the parameters have no dither delays")
        if not 0 < level < DITHER_LEVELS:
            raise ValueError(f"dither level {level} is outside 0 to {DITHER_LEVELS - 1}")
        return self.delays[level]

    # Clock edges set up (reference) and down (clk_div); both set resets them, and so does align. The
    # reference edge arrives late by its dither level's delay.
    def reference_edge(self, time, clear=False, level=0):
        self.reference_delay_s = self.delay_of(level)
        return self._edge(time, True, clear)

    def divider_edge(self, time, clear=False):
        return self._edge(time, False, clear)

    def _edge(self, time, reference, clear):
        if clear:
            self.up = self.down = False
            return None
        if reference:
            if self.up:
                return None
            self.up = True
        else:
            if self.down:
                return None
            self.down = True
        if not (self.up and self.down):
            self.opened = time
            return None
        width = time - self.opened
        lateness = width if reference is False else -width
        self.last_lateness = lateness
        self.up = self.down = False
        return self.convert(lateness, self.reference_delay_s)

    # lateness is t_div - t_ref at the dither cell's input, and the PFD sees it less the reference's delay.
    # Without a table, word = round((lateness - delay + offset) / step), clipped to the range. With one,
    # word = -range + (boundaries at or below lateness - delay), and a zero count reads positive above the
    # sign boundary.
    def convert(self, lateness_s, delay_s=0.0):
        p = self.params
        measured = lateness_s - delay_s
        if not self.edges:
            measured += p.tdc_offset_s
            count = min(p.tdc_range_codes, int(round(abs(measured) / p.tdc_step_s)))
            return count, measured > 0
        word = bisect.bisect_right(self.edges, measured) - p.tdc_range_codes
        return abs(word), word > 0 or (word == 0 and measured > p.tdc_sign_boundary_s)


# Mean width of the bins that Lock's dithered words fall in, lock_offset - 1 and lock_offset, from the
# measured table; tdc_step_s without one
def lock_step_s(params, offset=LOCK_OFFSET_CODES):
    edges = PhaseDetector.boundaries(params)
    if not edges:
        return params.tdc_step_s
    low = offset - 1 + params.tdc_range_codes - 1
    return (edges[low + 2] - edges[low]) / 2


class Modulator:
    """Second-order one-bit phase-domain modulator on the bridge phase"""

    def __init__(self, params, seed=3):
        self.params = params
        self.first = 0.0
        self.second = 0.0
        self.random = random.Random(seed)

    # Bridge phase at the drive f_dco / 512
    def bridge_phase(self, frequency, temp_c):
        p = self.params
        balance = p.bridge_balance_hz * (1 + p.bridge_tc_ppm_per_c * 1e-6 * (temp_c - p.temp_c))
        return p.bridge_rad_per_frac * (frequency / balance - 1)

    # One bit: mean = offset + gain * (phase + noise)
    def bit(self, frequency, temp_c):
        p = self.params
        noise = self.random.gauss(0.0, p.modulator_noise_rad_rms) if p.modulator_noise_rad_rms else 0.0
        mean = p.modulator_offset + p.modulator_gain_per_rad * (self.bridge_phase(frequency, temp_c) + noise)
        level = 2 * min(max(mean, 0.0), 1.0) - 1
        feedback = 1.0 if self.second >= 0 else -1.0
        self.first += 0.5 * (level - feedback)
        self.second += 0.5 * (self.first - feedback)
        return 1 if feedback > 0 else 0
