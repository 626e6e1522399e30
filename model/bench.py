"""Sampled loop around the RTL"""

import math

from cocotb.triggers import First, Timer
from cocotb.utils import get_sim_time

from .parameters import DIVIDE
from .physics import TIMEOUT_S, Divider, Modulator, Oscillator, PhaseDetector, Reference

FEMTO = 1e15
BIT_CYCLES = 16
QUEUE_BITS = 32
WAKE_CYCLES = 256         # half the bit queue
FAST_MARGIN_CYCLES = 8    # event-driven cycles kept before a reference edge
FAST_MINIMUM_CYCLES = 64


# First clk_div rise after enable, a nanosecond after the tank starts
def first_rise_s(params):
    return params.dco_start_s + 1e-9


class LoopBench:
    """One run of the loop: the model's edges drive the logic, its codes tune the model"""

    def __init__(self, dut, params, seed=1, bank=None, fine=None):
        self.dut = dut
        self.params = params
        self.oscillator = Oscillator(params, bank if bank is not None else 36, fine if fine is not None else 256)
        self.divider = Divider(self.oscillator, first_rise=first_rise_s(params))
        self.reference = Reference()
        self.detector = PhaseDetector(params)
        self.modulator = Modulator(params, seed=seed + 200)
        self.now = 0.0
        self.now_fs = 0
        self.temperature = None
        self.fast = hasattr(dut, "free_run")
        self.bits_load = 0
        self.bit = 0
        self.free_cycles = 0
        self.origin_fs = 0
        self.reference_high = False
        self.reference_rise = -1.0
        self.next_reference = math.inf
        self.done_pending = False
        self.hold_start = None
        self.timeout_high = False
        self.mod_clk = 0
        self.rise_times = []
        self.align_rise = -math.inf

        # Records per reference cycle
        self.times = []
        self.frequencies = []
        self.banks = []
        self.fines = []
        self.modes = []
        self.locked = []
        self.delays = []
        self.errors = []          # (time, lateness of clk_div in s) per conversion

        # Condition checked at each falling edge, which halts run()
        self.watch = None
        self.halt = False
        self.halted = False

        self.written = {}
        self.handles = {name: getattr(dut, name) for name in
                        ("clk_div", "ref_in", "therm", "sign", "done", "up", "down", "mod_bit", "timeout",
                         "bank", "fine", "align", "mod_clk", "mode", "locked", "dither_level")}

    # Drive a port, skipping a value it already holds
    def write(self, name, value):
        if self.written.get(name) != value:
            self.handles[name].value = value
            self.written[name] = value

    # The simulator's bits straight to an unsigned integer, as int(handle.value) gives, without building a
    # Logic or LogicArray on each of the several reads a cycle; an x or z bit still fails the int()
    def read(self, name):
        return int(self.handles[name]._handle.get_signal_val_binstr(), 2)

    async def wait_until(self, time):
        target = max(int(round(time * FEMTO)), self.now_fs + 1)
        await Timer(target - self.now_fs, unit="fs")
        self.now_fs = target
        self.now = time

    # Start the loop at time zero on given codes with idle inputs
    async def start(self):
        for name in ("clk_div", "ref_in", "done", "up", "down", "mod_bit", "sign", "timeout", "therm"):
            self.write(name, 0)
        if hasattr(self.dut, "free_run"):
            for name in ("free_run", "first_fs", "high_fs", "low_fs", "bits", "bits_load"):
                getattr(self.dut, name).value = 0
        self.next_reference = self.reference.next_edge(0.0)
        self.origin_fs = get_sim_time(unit="fs")
        await Timer(1, unit="fs")
        self.now_fs = 1

    def refresh_reference(self):
        self.next_reference = self.reference.next_edge(self.now)

    # Run every edge up to a time
    async def run(self, stop):
        self.halted = False
        while True:
            if self.halt:
                self.halt = False
                self.halted = True
                return
            if self.fast_ready():
                cycles = self.fast_cycles(stop)
                if cycles >= FAST_MINIMUM_CYCLES:
                    await self.free_run(cycles)
                    continue
            divider_edge = self.divider.next_edge()
            if self.divider.holding:
                divider_edge = self.hold_start + TIMEOUT_S
            time = min(divider_edge, self.next_reference)
            if time > stop:
                break
            await self.wait_until(time)
            if time == self.next_reference:
                self.reference_edge(time)
            elif self.divider.holding:
                self.divider.time_out(time)
                self.hold_start = None
                self.write("timeout", 1)
                self.timeout_high = True
            elif not self.divider.high:
                self.rising_edge(time)
            else:
                self.falling_edge(time)
        if stop > self.now:
            await self.wait_until(stop)

    # The clock may run by itself while clk_div is low, no reference edge is near and the PFD rests
    def fast_ready(self):
        divider, detector = self.divider, self.detector
        return (self.fast and self.watch is None and not divider.high and not divider.holding and not divider.armed
                and detector.down and not detector.up and not self.done_pending and not self.timeout_high
                and not self.reference_high and len(self.rise_times) > BIT_CYCLES)

    def fast_cycles(self, stop):
        period = DIVIDE / self.oscillator.frequency
        until = min(self.next_reference - FAST_MARGIN_CYCLES * period, stop)
        return int((until - self.divider.next_edge()) / period)

    # Modulator bits ahead of the queue, with the state after each
    def queue_bits(self, pending, frequency, count):
        while len(pending) < count:
            bit = self.modulator.bit(frequency, self.oscillator.temp_c)
            pending.append((bit, (self.modulator.first, self.modulator.second)))
        self.dut.bits.value = sum(bit << k for k, (bit, _) in enumerate(pending[:QUEUE_BITS]))
        self.bits_load ^= 1
        self.dut.bits_load.value = self.bits_load

    # Let the wrapper clock the logic for a number of cycles, waking for new codes, a new mode and the bits
    async def free_run(self, cycles):
        dut, oscillator, divider = self.dut, self.oscillator, self.divider
        first_count = divider.next_count
        next_rise_fs = int(round(divider.next_edge() * FEMTO))
        period_fs = int(round(DIVIDE / oscillator.frequency * FEMTO))
        high_fs = period_fs // 2
        dut.first_fs.value = next_rise_fs - self.now_fs
        dut.high_fs.value = high_fs
        dut.low_fs.value = period_fs - high_fs
        pending = []
        state = (self.modulator.first, self.modulator.second)
        self.queue_bits(pending, oscillator.frequency, QUEUE_BITS)
        dut.free_run.value = 1
        base = int(dut.free_cycles.value)
        codes = (self.banks[-1], self.fines[-1])
        mode, locked = self.modes[-1], self.locked[-1]
        done, rise_index, last_bit = 0, 0, self.bit
        dut.queued.value = self.bit
        changes = (dut.bank.value_change, dut.fine.value_change, dut.mode.value_change)

        while done < cycles:
            target = min(done + WAKE_CYCLES, cycles)
            wake_fs = next_rise_fs + (target - 1 - rise_index) * period_fs + high_fs + 1
            await First(Timer(max(1, wake_fs - self.now_fs), unit="fs"), *changes)
            self.now_fs = get_sim_time(unit="fs") - self.origin_fs
            count = int(dut.free_cycles.value) - base
            fall_fs = next_rise_fs + (count - 1 - rise_index) * period_fs + high_fs + 1
            if fall_fs > self.now_fs:
                await Timer(fall_fs - self.now_fs, unit="fs")
                self.now_fs = fall_fs
            self.now = self.now_fs / FEMTO

            # Record the cycles since the last wake, the newest on the codes read now
            new_codes = (self.read("bank"), self.read("fine"))
            new_mode, new_locked = self.read("mode"), self.read("locked")
            for k in range(done, count):
                rise = (next_rise_fs + (k - rise_index) * period_fs) / FEMTO
                self.rise_times.append(rise)
                newest = k == count - 1
                self.times.append(rise)
                self.banks.append(new_codes[0] if newest else codes[0])
                self.fines.append(new_codes[1] if newest else codes[1])
                self.modes.append(new_mode if newest else mode)
                self.locked.append(new_locked if newest else locked)
                self.frequencies.append(oscillator.frequency)
                self.delays.append(oscillator.delay_s)
            last_rise_fs = next_rise_fs + (count - 1 - rise_index) * period_fs
            done = count
            mode, locked = new_mode, new_locked

            # Drop the bits consumed since the last load
            used = int(dut.bits_used.value)
            if used:
                last_bit = pending[used - 1][0]
                state = pending[used - 1][1]
                pending = pending[used:]

            retune = new_codes != codes or self.temperature is not None
            if retune:
                oscillator.time = last_rise_fs / FEMTO - oscillator.delay_s
                oscillator.phase = first_count + DIVIDE * (count - 1)
                if self.temperature is not None:
                    oscillator.temp_c = self.temperature(oscillator.time)
                oscillator.retune(oscillator.time, *new_codes)
                self.frequencies[-1] = oscillator.frequency

                # New period from the next rise; the present low phase is already timed
                next_rise_fs = last_rise_fs + period_fs
                rise_index = count
                period_fs = int(round(DIVIDE / oscillator.frequency * FEMTO))
                high_fs = period_fs // 2
                dut.high_fs.value = high_fs
                dut.low_fs.value = period_fs - high_fs
                codes = new_codes

                # Regenerate the bits not yet taken at the new frequency
                self.modulator.first, self.modulator.second = state
                pending = []
            if retune or used:
                self.queue_bits(pending, oscillator.frequency, QUEUE_BITS)

        # Hand the clock back to the event-driven loop after the last falling edge
        self.free_cycles += done
        dut.free_run.value = 0
        self.write("clk_div", 0)
        self.bit = last_bit
        self.write("mod_bit", last_bit)
        self.mod_clk = self.read("mod_clk")
        oscillator.time = last_rise_fs / FEMTO - oscillator.delay_s
        oscillator.phase = first_count + DIVIDE * (done - 1)
        divider.next_count = first_count + DIVIDE * done
        divider.high = False

    # PFD clear: align high, and for clear_release_s after the rising edge at which the logic drops it
    def clear(self, time):
        return bool(self.read("align")) or time < self.align_rise + self.params.clear_release_s

    # Reference edge: prescaler, PFD and a held divider's restart
    def reference_edge(self, time):
        self.write("ref_in", 1)
        self.reference_high = True
        self.reference_rise = time
        self.next_reference = self.reference.next_edge(time)
        if self.divider.holding:
            self.divider.restart(time)
            self.hold_start = None
        result = self.detector.reference_edge(time, self.clear(time), self.read("dither_level"))
        if result is not None:
            self.convert(time, result)

        # Correct the PFD outputs set at the rising edge, as a cleared edge opens no pulse
        if self.divider.high:
            self.write("up", int(self.detector.up))
            self.write("down", int(self.detector.down))

    def convert(self, time, result):
        count, positive = result
        self.write("therm", (1 << count) - 1)
        self.write("sign", int(positive))
        self.done_pending = True
        self.errors.append((time, self.detector.last_lateness))

    # Rising clk_div edge: the logic takes the previous conversion
    def rising_edge(self, time):
        self.write("clk_div", 1)
        self.write("done", 0)
        if self.reference_high and time - self.reference_rise > 0.5e-9:
            self.write("ref_in", 0)
            self.reference_high = False
        self.divider.toggle()
        self.rise_times.append(time)
        clear = self.clear(time)
        if self.read("align"):
            self.align_rise = time
        result = self.detector.divider_edge(time, clear)
        if result is not None:
            self.convert(time, result)

        # Set the PFD outputs that the logic samples at the coming falling edge
        fall = self.divider.next_edge()
        up, down = self.detector.up, self.detector.down
        edge = self.next_reference
        if edge < fall:
            if down:
                up = down = False
            else:
                up = True
        self.write("up", int(up))
        self.write("down", int(down))

    # Falling clk_div edge: read the codes, retune, bridge bit, restart arming
    def falling_edge(self, time):
        rise = self.rise_times[-1]
        if self.reference_high and time - self.reference_rise > 0.5e-9:
            self.write("ref_in", 0)
            self.reference_high = False
        bank, fine = self.read("bank"), self.read("fine")
        align = self.read("align")
        if self.temperature is not None:
            self.oscillator.temp_c = self.temperature(rise)
        update = min(rise + self.params.code_update_s, time)
        self.oscillator.retune(max(update, self.oscillator.time), bank, fine)

        self.divider.align_at_fall(bool(align))
        if not align and self.timeout_high:
            self.write("timeout", 0)
            self.timeout_high = False
        self.write("clk_div", 0)
        if self.done_pending:
            self.write("done", 1)
            self.done_pending = False
        self.divider.toggle()
        if self.divider.holding:
            self.hold_start = time

        # Feed one modulator bit per rising mod_clk
        mod_clk = self.read("mod_clk")
        if mod_clk and not self.mod_clk and len(self.rise_times) > BIT_CYCLES:
            span = rise - self.rise_times[-1 - BIT_CYCLES]
            frequency = BIT_CYCLES * DIVIDE / span
            self.bit = self.modulator.bit(frequency, self.oscillator.temp_c)
            self.write("mod_bit", self.bit)
        self.mod_clk = mod_clk

        self.times.append(rise)
        self.frequencies.append(self.oscillator.frequency)
        self.banks.append(bank)
        self.fines.append(fine)
        self.modes.append(self.read("mode"))
        self.locked.append(self.read("locked"))
        self.delays.append(self.oscillator.delay_s)
        if self.watch is not None:
            self.watch(self)

