# Avert

Avert is a 4.8 GHz sampling-clock PLL for a wideband ADC in IHP SG13G2. An npn13G2 LC DCO is phase-locked to a 150 MHz reference (N = 32) by an all-digital loop, and when the reference is lost a frequency-locked loop around an on-chip Wien bridge holds the DCO near the locked frequency, so the ADC keeps its clock.

```
 ref_in ─┬► dither ► PFD ► vernier TDC ► ┌────────────── logic (clk_div, 150 MHz) ──────────────┐
         │   ▲       ▲                    │ TDC decoder ► PI filter ──────┐                        │
         │   │       │ clk_div            │ bridge decimator ► FLL ───────┼► DCO code ─────────────┼► bank[5:0], fine[8:0]
         │   └ dither_level[1:0] ◄────────│ sequencer, lock detector, reference monitor            │
         └► ÷16 prescaler ───────────────►└────────────────────────────────────────────────────────┘
  TSPC ÷16 ◄─ CML→CMOS ◄─ CML ÷2 ◄── DCO core + coil ──► CML buffer ──► ADC clock load
    ▲ align, ref (reference-timed restart)
    └ clk_div ► logic ÷16 ► bridge drive 9.375 MHz ► Wien bridge ► phase-domain ΔΣ ► bit ► logic
 bandgap ► bias currents of the DCO, the CML divider and the buffer
```

## Results

Every figure below is from the schematic (no block is drawn yet) or from the loop model, as its row says, at the corner named, from the run named. `make bench NAME=... CORNER=...` runs `signoff sim` of one bench at one corner. The specification's limits and the met or pending state of each row are what `signoff run` prints, and `signoff/pending` lists every row not met yet with its reason. Random jitter and phase noise are estimates from simulated sensitivities and device noise.

### Blocks

| Figure | Value | Corner | Source and run |
|---|---|---|---|
| DCO range, lowest to highest frequency | 4.282 to 5.344 GHz; 4.074 to 5.106 GHz; 4.510 to 5.592 GHz | tt; slow; fast | schematic, `dco` bench of the `.ci/run` of commit 42e1138 (period over six cycles a code) |
| DCO bank overlap; fine range | 282 %, 224 %, 346 %; 3.82, 3.24, 4.46 bank steps | tt, slow, fast | schematic, the same runs for the overlap; the fine range from `make bench NAME=dco` of an earlier landing (ten cycles a code) |
| DCO fine step near 4.8 GHz | 119.5 kHz (bank 36), 114.7 kHz (bank 49), 121.2 kHz (bank 20) | tt, slow, fast | schematic, the `dco` bench's code table of the `.ci/run` of commit 47b7f03 (the circuit is unchanged since) |
| DCO smallest stress margin, free-running at the lowest and highest code | 0.264 V, 0.363 V, 0.134 V (cascode Vce at the highest code) | tt, slow, fast | schematic, 10 ns free runs of the `dco` bench's fixture |
| TDC widest bin under mismatch (`tdc_step`), conversions through zero in both signs and through words −2 to +15 | 12.07 to 33.26 ps over the 10 fixed-seed samples, seven over 15 ps; the bin around zero 1.9 to 33.3 ps | slow | schematic, `tdc` bench of the `.ci/run` of commit 42e1138 |
| TDC nominal step from the taps; mean of measured words +1 to +14; bin around zero | 5.87 ps, 6.06 ps, 20.2 ps | tt | schematic, the `tdc` deck at tt, nominal, on the converter of this landing |
| TDC conversion, second edge to done, 700 ps width | 2.66 ns; 3.67 ns | tt; slow | schematic, tt on an earlier landing's converter, slow in sample 1 of the `tdc` bench of the `.ci/run` of commit 42e1138 |
| Reference loss at the converter: done after the last edge; decoder word | 4.09 ns; −64, saturated | tt | schematic, `make bench NAME=reference_loss CORNER=tt` (PFD and TDC as transistors, the logic under d_cosim) |
| Reference dither: delay of levels 1, 2 and 3 after level 0 (`dither_spacing`) | 1.50, 3.01, 4.56 ps; 1.96, 3.97, 5.97 ps; 1.17, 2.32, 3.45 ps | tt; slow; fast | schematic, `reference_dither` bench of the `.ci/run` of commit 42e1138 |
| PFD reset pulse | 315.7 ps; 438.6 ps | fast; tt | schematic, `signoff sim signoff/avert.toml pfd` at fast and tt, with the clear input of the previous landing; fast again in the `.ci/run` of commit 4094dc1, the same figure |
| PFD dead zone (`pfd_dead_zone`): widest offset, 2 to 500 ps of either sign, answered with the wrong sign or less than half its size; small-offset gain | 0 ps; 0.996 | fast | schematic, `signoff sim signoff/avert.toml pfd --corner fast` of commit 4094dc1, and its `.ci/run` |
| PFD clear: open pulse cleared after clear rises; highest output while held | 382 ps, 0.5 mV; 503 ps, 0.4 mV | fast; tt | schematic, the same runs |
| Divider: shortest clk_div pulse over restarts; highest input clock | 3.397 ns; 5.25 GHz | tt | schematic, `make bench NAME=divider CORNER=tt` (first closed loop) |
| Bandgap: power, settling | 1.67 mW, 0.124 µs | tt | schematic, `make bench NAME=bandgap CORNER=tt` (first closed loop) |

Every block's shortest bench also ran at the crossings of the specification's ranges, outside CI; `doc/crossings.rst` has the results.

### Loop model

The model bench (`make bench NAME=model CORNER=...`) fits the blocks at the corner with short decks and then runs the sampled loop with the RTL under cocotb. The converter in the model takes the boundaries that its own fit finds at the corner, and the divider restart takes the delay and the PFD's release that its own restart fit finds. The figures below are from the model bench of the `.ci/run` of commit 42e1138 at each corner. Every case runs with the gain calibration on, the reference dither on and Lock at word +10, the register block's reset values.

| Figure | Value | Corner | Source and run |
|---|---|---|---|
| Fitted TDC step across the range; fine gain | 6.18 ps, 118.9 kHz | tt | schematic block fits of the model bench |
| Converter's bin around zero: first negative and positive boundary; step of Lock's bins | −12.49 and +7.84 ps (20.3 ps wide), 6.23 ps; −9.12 and +2.77 ps (11.9 ps), 8.73 ps; −9.87 and +8.03 ps (17.9 ps), 4.55 ps | tt; slow; fast | schematic, `fit_tdc` passes: conversions of the PFD and TDC as transistors, the reference through the dither cell, nominal, words up to +15, 1 ps at the zero bin's edges and Lock's bins |
| Reference dither levels 1, 2 and 3 | 1.50, 3.01, 4.56 ps; 1.96, 3.97, 5.97 ps; 1.17, 2.32, 3.45 ps | tt; slow; fast | schematic, `fit_dither` |
| Divider restart: fixed delay from the reference edge to the first clk_div rise; PFD release after align falls | 5.547 ns, 528 ps; 5.709 ns, 766 ps; 5.342 ns, 397 ps | tt; slow; fast | schematic, `fit_restart` (four restarts across a 2.4 GHz period) and `fit_release` |
| Fitted bridge slope; modulator gain; modulator noise a bit | −0.672 rad per unit frequency; −1.28 a rad; 468 µrad (estimate from .noise) | tt | schematic block fits of the model bench |
| DCO start after enable, to 90 % of the settled swing | 100.4 ns; 166.5 ns; 62.3 ns | tt; slow; fast | schematic, the model bench's `fit_startup` and `fit_bias` runs (bandgap from its off state, the DCO core with its coil and loads, the tank seeded by the coil's thermal noise) |
| Bandwidth; peaking after gain trim | 1.026 MHz, 1.02 dB; 1.005 MHz, 1.09 dB; 1.139 MHz, 0.87 dB | tt; slow; fast | model on the corner's fits |
| Reference spur | −71.9 dBc; −68.8 dBc; −83.4 dBc | tt; slow; fast | model, from the code sequence with the dither on (the fine code moves in about 40 % of locked cycles at tt) and the tank's measured phase step of one code update |
| Random jitter, 10 kHz to 50 MHz (estimate) | 1.118 ps: DCO 0.071, TDC 0.262, dither residual 0.007, reference 0.060 (assumed −150 dBc/Hz source floor), locked pattern 1.083 ps | tt | model with the DCO's phase noise from .noise and the impulse sensitivity, the dither on |
| DCO phase noise (estimate) | −100.0, −120.0, −140.0 dBc/Hz at 100 kHz, 1 MHz, 10 MHz | tt | schematic, .noise at 32 bias points and 20 charge kicks |
| Acquisition, enable to within 0.5 % with the stored setpoint, worst case | 0.101 µs; 0.167 µs; 0.063 µs | tt; slow; fast | model, from the fitted DCO start |
| Phase lock from qualification, stored setpoint, at the trim's temperature (`phase_lock`) | 15.85 µs; 18.32 µs; 13.50 µs | tt; slow; fast | model |
| Relock after a holdover (`phase_relock`); new part (`new_part_lock`) | 13.14 µs, 16.41 µs; 14.14 µs, 10.25 µs; 25.92 µs, 19.38 µs | tt; slow; fast | model |
| −40 to 125 °C ramp (`ramp_lock`); stored codes near an end 50 °C off, or the reference at enable (`off_trim_lock`) | 15.25 µs, 15.18 µs; 15.82 µs, 18.23 µs; 11.47 µs, 17.34 µs | tt; slow; fast | model |
| Holdover, worst case | 6321 ppm; 4945 ppm; 6704 ppm | tt; slow; fast | model |
| Holdover period step, worst case | 0.730 %; 0.606 %; 0.975 % | tt; slow; fast | model |
| Holdover with a 10 °C drift (stretch) | 251 ppm; 652 ppm; 47 ppm | tt; slow; fast | model |

Every lock and relock time and the holdover rows are set by the divider restart. Each restarted clk_div rise comes 0.6 to 1.1 ns ahead of its reference edge, so the first word after every restart saturates and Pull-in pulls the phase the long way round (`doc/failures.md`). The rows stand on `signoff/pending` until the restart is mended in the divider and the sequencer.

![Phase noise by source](doc/phase_noise.png)

The plot is drawn by `model/noise.py` in the `model` bench of an earlier `.ci/run` at tt, before the gain calibration's rework and before the reference dither, with the loop locked in the bin around zero; it is not redrawn from this landing's run. Its TDC curve is the white quantization of a 5.9 ps step, and the locked quantization pattern from the model's time-domain run carries the rest of the quantization.

### Closed loop

The settling run has the DCO and dividers behavioural (fitted to the `dco` bench's hook-up at that corner), the PFD and TDC as transistors and the logic under d_cosim. The settling run fires its clock 35 ps early so that the step at the PFD comes near 100 ps, and lasts 104 reference cycles. The ten-cycle run has every analog block as transistors with the logic under d_cosim, started in lock. Its reference source fires early by the reference path's and the dither cell's delays, timed in short runs with the chip deck's loads, so that the detector sees a 100 ps step from the lock point at word +10, which the run's own edges show. The whole transistor loop (`make loop-whole`) would take about 9.5 hours at tt on one thread (see `doc/cpu_time.rst`), so CI runs the settling run and the ten-cycle run in its place, as the specification allows. The figures are from the `loop` bench of the `.ci/run` of commit 42e1138.

| Figure | Value | Corner | Source and run |
|---|---|---|---|
| Presets from the chip deck: bank, fine code, frequency, fine gain | 36, 291, 4.80004 GHz, 123.0 kHz a code; 49, 324, 4.80005 GHz, 119.2 kHz; 20, 311, 4.80006 GHz, 125.6 kHz | tt; slow; fast | schematic |
| Settling run: first phase error; worst word from the lock point over the last 64 cycles; `settling_locked` | 163.9 ps, 2 codes, 1; 202.2 ps, 3 codes, 1; 134.2 ps, 3 codes, 1 | tt; slow; fast | schematic and behavioural DCO |
| Ten-cycle transistor run: reference path delay; dither cell's delay; lock point; step at the detector from it; DCO cycles per reference cycle; first word; fine code move | 82.5 ps, 67.2 ps, 61.5 ps, 99.88 ps, 32 in each cycle, +26, +26 codes; 105.9 ps, 96.2 ps, 78.7 ps, 100.00 ps, 32, +22, +20 codes; 67.5 ps, 48.5 ps, 47.7 ps, 100.17 ps, 32, +31, +36 codes | tt; slow; fast | schematic |
| `locked` (settling and ten-cycle runs together) | 1; 1; 1 | tt; slow; fast | the same runs |
| Power: supplies of the ten-cycle run plus the synthesised logic with the run's activity | 56.19 mW + 13.76 mW = 70.0 mW; 47.81 mW + 13.71 mW = 61.5 mW; 60.00 mW + 13.87 mW = 73.9 mW | tt; slow; fast | schematic; the logic's power is OpenSTA on the run's own port activity |
| Stress: smallest margin of any device voltage to its card limit, 1736 devices | 0.089 V (TDC sampler 38, NMOS Vds 1.511 V); 0.178 V (TDC sampler 40, NMOS Vds 1.422 V); 0.018 V (TDC sampler 43, NMOS Vdb 1.582 V) | tt; slow; fast | schematic |
| Agreement: model against the settling run's phase-step response, rms difference as a share of the step | 11.99 %; 13.12 %; 6.93 % | tt; slow; fast | model with the corner's converter boundaries and dither levels, given the run's first phase error as its step, and schematic |
| Transistor FLL: error at start, last time outside 0.5 %, final error | −1.50 %, 62.1 µs, −450 ppm (mean of the last 10 µs) | tt | `make fll` of an earlier landing: bridge and modulator as transistors, DCO and dividers behavioural |

The chip deck starts the bandgap's inner nodes at the levels of a 1 µs run of the bandgap alone at the same corner, because the operating point of the whole deck at fast and −40 °C leaves the bandgap off; see `doc/failures.md`.

![Lock transient](doc/lock_transient.png)

The plot is from the settling run of the first closed loop at tt.

### Logic

| Figure | Value | Source and run |
|---|---|---|
| Synthesised cells; area | 16,358 cells; 0.226 mm² | Yosys on the typical Liberty, `make -C logic synth` on this landing's logic |
| Pre-layout slack with a 5 % derate: setup; hold | +0.627 ns (slow), +2.695 ns (fast); +0.277 ns (slow), +0.118 ns (fast) | OpenSTA, `make -C logic timing` on this landing's logic |
| Power | 13.76 mW | OpenSTA with the ten-cycle run's activity at tt (above) |
| Reset test: unknown outputs after reset | 0 | Icarus, `make -C logic reset` |
| Smoke bench | 97 passed | Icarus, `make -C logic test` |
| Logic bench around the model: failures | 11 (P limit, bank step and fitted β in the ±40 % gain cases; see `signoff/pending`) | cocotb and Icarus, `logic` bench of the `.ci/run` of commit 42e1138 |

### Planted faults

Each fault is a patch in `tests/faults/` that `signoff run` applies to a copy of the project; its first lines say that it is a deliberate test bug. Three are entered in `signoff/avert.toml`. The fourth, in the layout, comes with the layout.

| Fault | Slip | Caught by | Figure on a patched copy |
|---|---|---|---|
| `fll_sign` | the FLL's error sign flipped in its default branch (logic) | the smoke bench, `make -C logic test` | the smoke bench fails 3 of 97 checks (FLL bank and fine-step checks), `.ci/run` of commit d1f10b7 |
| `pfd_clocks_crossed` | the up flop clocked by the divided clock and the down flop by the reference (PFD) | row `pfd_dead_zone` | 500 ps at fast (`.ci/run` of commit d1f10b7); small-offset gain −0.996 (pfd bench at fast on a patched copy, earlier landing) |
| `fine_msb_units` | fine bit 8's varactors drawn with 512 units a side, the count of both sides, in place of 256 (DCO core) | row `bandwidth` (model) | 0.851, 0.764 and 0.505 MHz at tt, slow and fast against 0.75 to 1.25 MHz, so the row misses at fast (model bench of the patched copy in the `.ci/run` of commit d1f10b7, the fault caught; in the `.ci/run` of commit 42e1138 the same figures came out but the bench exited with 1 at tt and fast, so the fault was not caught, see `doc/failures.md`) |

## Registers

### Frame

A frame is 24 bits, sent MSB first with `csb` low. `mosi` is sampled on the rising edge of `sclk`, and `miso` changes on the falling edge. Keep `sclk` low while `csb` is high, and deselect once after power-up so the bit counter starts from zero.

| Bits | Content |
|---|---|
| 23 | 1 to read, 0 to write |
| 22:16 | address |
| 15:0 | data, written on the 24th rising edge, or read on `miso` from the eighth falling edge on |

A status word that changes during a frame can be read torn, since its bits are synchronised one by one. Read it twice if it may be changing.

### Register map

Words 0x00 to 0x0A hold the configuration and read back what was written. Words 0x10 to 0x17 report the loop. Unlisted bits read as zero.

| Address | Field | Bits | Reset | Access | Meaning |
|---|---|---|---|---|---|
| 0x00 | `start_locked` | 0 | 0 | read/write | enter Lock on the stored codes at enable, no restart (transistor runs) |
| 0x00 | `stored_valid` | 1 | 0 | read/write | stored setpoint and codes are valid |
| 0x00 | `calibrate` | 2 | 1 | read/write | run the gain calibration in Lock |
| 0x00 | `dither` | 3 | 1 | read/write | drive `dither_level` with a pseudo-random level in Lock, which the decoder adds back in quarter codes |
| 0x01 | `stored_setpoint` | 15:0 | 16384 | read/write | bridge setpoint, 32768 per unit bit mean |
| 0x02 | `stored_fine` | 8:0 | 256 | read/write | fine code that goes with the setpoint |
| 0x02 | `stored_bank` | 14:9 | 32 | read/write | bank code that goes with the setpoint |
| 0x03 | `gain_p_mant` | 4:0 | 26 | read/write | P gain mantissa, fine codes per TDC code times 2^-shift |
| 0x03 | `gain_p_shift` | 11:8 | 4 | read/write | P gain shift |
| 0x04 | `gain_i_mant` | 4:0 | 18 | read/write | I gain mantissa |
| 0x04 | `gain_i_shift` | 11:8 | 11 | read/write | I gain shift |
| 0x05 | `fll_acquire_mant` | 4:0 | 16 | read/write | FLL gain mantissa in Acquire |
| 0x05 | `fll_acquire_shift` | 11:8 | 5 | read/write | FLL gain shift in Acquire |
| 0x06 | `fll_holdover_mant` | 4:0 | 16 | read/write | FLL gain mantissa in Holdover |
| 0x06 | `fll_holdover_shift` | 11:8 | 7 | read/write | FLL gain shift in Holdover |
| 0x07 | `p_limit` | 7:0 | 24 | read/write | P limit in fine codes, 0.05 % of frequency, used until the calibration sets its own |
| 0x08 | `bank_step_fine` | 8:0 | 168 | read/write | bank step in fine codes, used until the calibration sets its own |
| 0x09 | `bank_half_step` | 15:0 | 46 | read/write | half a bank step in bridge reading units |
| 0x0A | `lock_offset` | 5:0 | 10 | read/write | converter word at which the loop settles, two's complement codes, subtracted from every unsaturated word |
| 0x10 | `mode` | 2:0 | - | read | 0 Off, 1 Acquire, 2 Coarse, 3 Pull-in, 4 Lock, 5 Holdover |
| 0x10 | `locked` | 3 | - | read | lock detector |
| 0x10 | `cal_error` | 4 | - | read | measured gain outside 1446 to 23144, a quarter to four times the typical part's, written gains kept |
| 0x10 | `calibrated` | 5 | - | read | the gains in use come from the calibration |
| 0x10 | `learned_valid` | 6 | - | read | learned setpoint and codes are valid |
| 0x11 | `learned_setpoint` | 15:0 | - | read | setpoint learned in Lock |
| 0x12 | `learned_fine` | 8:0 | - | read | fine code held with the learned setpoint |
| 0x12 | `learned_bank` | 14:9 | - | read | bank code held with the learned setpoint |
| 0x13 | `measured_gain` | 15:0 | - | read | TDC gain times DCO gain, 4096 for 0.02 TDC codes per fine code and cycle, about 5786 on the typical part |
| 0x14 | `used_p_mant` | 4:0 | - | read | P gain mantissa in use |
| 0x14 | `used_p_shift` | 11:8 | - | read | P gain shift in use |
| 0x15 | `used_i_mant` | 4:0 | - | read | I gain mantissa in use |
| 0x15 | `used_i_shift` | 11:8 | - | read | I gain shift in use |
| 0x16 | `used_p_limit` | 7:0 | - | read | P limit in fine codes in use |
| 0x17 | `used_bank_step` | 8:0 | - | read | bank step in fine codes in use |

### Reference dither and lock offset

In Lock, with `dither` set, the output `dither_level[1:0]` carries a new pseudo-random level on every falling edge of `clk_div`. The level selects the load of the reference buffer ahead of the PFD, and level k delays the reference by about k quarters of a converter step, which lowers the word. The decoder adds k quarter codes back to the word of the comparison made at the next rising edge, so the filter and the lock detector work on a word with two fractional bits. A saturated word, or one forced by a PFD pulse still open at mid-cycle, gets no correction. Outside Lock, or with `dither` clear, the level is 0.

The filter subtracts `lock_offset` from every unsaturated word in every mode, in the proportional and the integral path, so the loop settles with the converter word at `lock_offset` rather than at zero. A positive offset puts `clk_div` later than the reference. A saturated or forced word enters both paths as plus or minus 64 codes less only the phase offset, because it gives only the sign of an error beyond the converter's range. Pull-in then slews equally fast either way. The lock detector, the phase offset held after a restart from Holdover and its bleed all see the word less `lock_offset` and plus the dither level. Saturation and the range checks use the raw word.

### Gains and learning

Mode codes are 0 Off, 1 Acquire, 2 Coarse, 3 Pull-in, 4 Lock and 5 Holdover. The gains in use follow the written gains until the gain calibration succeeds, and keep them when it flags `cal_error`. A successful calibration sets the P and I gains, the P limit and the bank step from the measured gain alone, taking the typical TDC step of 5.9 ps for the last two. To keep a learned setpoint, read `learned_setpoint` and the learned codes while locked, then write them to words 0x01 and 0x02 and set `stored_valid` before the next enable.

### Co-simulation

The d_cosim wrapper `avert_cosim` leaves the SPI pins idle and presets the fields listed in `cosim_ports.txt` from its input vector, as if the host had written them with `enable` low. It holds `calibrate` off. The reference dither, the lock offset and the Holdover FLL gain keep their reset values, and `dither_level` is an output of the wrapper. The power replay in `power.py` writes the same fields over SPI when `resetb` first rises.

## Getting started

You need the tools listed below on your PATH and the IHP SG13G2 kit under `$PDK_ROOT`. Two commands do everything, and both first install the pinned Python packages of `requirements.txt` (`make packages`, again only when that file changes):

```
make loop     # closed loop at tt, drawing the lock transient into doc/lock_transient.png
make check    # measurement tests, the logic's smoke bench, then sign-off of every configuration
make fll      # transistor FLL of the bridge and modulator at tt (about 30 minutes, outside CI)
```

On this machine's 8 cores the `.ci/run` of commit d1f10b7 on a clean clone ended with `SIGNOFF OPEN`, the three planted faults caught, in 109.9 minutes and 753.9 CPU-minutes: under the 120 minutes after which a landing is refused, over the 80 minutes and the 500 CPU-minutes of the plan (`ci_time` on `signoff/pending`). Its benches took 92.7 minutes and its faults 15.3; half of the CPU is the converter's (see `doc/cpu_time.rst`). The landing of commit 3a9fd20 passed its CI in 80.8 minutes. `make loop` runs the `loop` bench at tt alone; in the `.ci/run` of commit d1f10b7, beside the other benches, its settling run ended 76 minutes in. `make loop` itself was not timed. `.ci/run` runs `make packages`, `make all` and `make check`.

Finished ngspice runs of the benches' own decks are kept in `build/runs` under a key over all that they read (the deck and its includes, the cells that it instantiates and ngspice's version), and a run of the same deck on the same cells takes the stored log and files in place of a simulation: the loop bench's agreement fits take the model bench's, and the model-row fault's copy simulates again only the runs that hold the patched cell (`doc/cpu_time.rst`, "Stored runs"). `make clean` removes them.

| Tool | Used for |
|---|---|
| `signoff` | the project's sign-off; `signoff run signoff/avert.toml` judges every row of the specification |
| ngspice 45 with XSPICE and d_cosim | every simulation |
| Verilator 5 | the logic under d_cosim |
| Icarus Verilog | the logic's smoke bench and gate-level power replay |
| Yosys with read_slang, OpenSTA | synthesis and the logic's power |
| Python 3.11 with NumPy, pytest, Matplotlib | benches, measurement code and plots |
| cocotb 2.1 | the loop model and the logic bench, which drive the RTL in Icarus |

Only the last line of `signoff run` counts: `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything that failed stands on `signoff/pending`, the list of what is not met or not built yet, which CI prints after every run.

## Layout

| Folder | Contents |
|---|---|
| `circuits/` | one SPICE subcircuit per block, written by hand; the TDC's file is written by `circuits/make_vernier_tdc.py`, which holds its cells and writes the 64 stages |
| `logic/` | SystemVerilog, one module per file, top `avert_logic`, the d_cosim wrapper and its build |
| `benches/` | ngspice decks of each block, the closed-loop bench `loop.py` with its deck writers and measurements, the logic bench, and the crossings configuration |
| `model/` | the sampled loop model: physics of the DCO, converter, reference and modulator, the cocotb harness, its cases, noise and spur |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | pytest cases of the measurement code, the logic's smoke bench, the planted faults' patches |
| `doc/` | design review, design failures, CPU times, plots |
