# Avert

Avert is a 4.8 GHz sampling-clock PLL for a wideband ADC in IHP SG13G2. An npn13G2 LC DCO is phase-locked to a 150 MHz reference (N = 32) by an all-digital loop, and when the reference is lost a frequency-locked loop around an on-chip Wien bridge holds the DCO near the locked frequency, so the ADC keeps its clock.

```
 ref_in ─┬► PFD ──► vernier TDC ──► ┌────────────── logic (clk_div, 150 MHz) ──────────────┐
         │   ▲                      │ TDC decoder ► PI filter ──────┐                        │
         │   │ clk_div              │ bridge decimator ► FLL ───────┼► DCO code ─────────────┼► bank[5:0], fine[8:0]
         │   │                      │ sequencer, lock detector, reference monitor            │
         └► ÷16 prescaler ─────────►└────────────────────────────────────────────────────────┘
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
| DCO range, lowest to highest frequency | 4.282 to 5.344 GHz; 4.074 to 5.106 GHz; 4.510 to 5.591 GHz | tt; slow; fast | schematic, `make bench NAME=dco` at tt and slow; fast through `benches/crossings.toml` (same corner, 40-minute limit) |
| DCO bank overlap; fine range | 282 %, 224 %, 346 %; 3.82, 3.24, 4.46 bank steps | tt, slow, fast | schematic, the same runs |
| DCO fine step near 4.8 GHz | 119.5 kHz (bank 36), 114.7 kHz (bank 49), 121.2 kHz (bank 20) | tt, slow, fast | schematic, the same runs |
| DCO smallest stress margin, free-running at the lowest and highest code | 0.264 V, 0.363 V, 0.134 V (cascode Vce at the highest code) | tt, slow, fast | schematic, 10 ns free runs of the `dco` bench's fixture |
| TDC widest bin under mismatch (`tdc_step`) | 9.97 to 11.0 ps over the 10 fixed-seed samples | slow | schematic, `tdc` bench of the `.ci/run` of commit 4094dc1 |
| TDC nominal widest bin; mean step | 6.6 ps, 5.88 ps; 8.1 ps, 7.92 ps | tt; slow | schematic, `make bench NAME=tdc` at tt and slow with `--samples 0` |
| TDC conversion, second edge to done, 700 ps width | 2.66 ns; 3.73 ns | tt; slow | schematic, the same runs |
| Reference loss at the converter: done after the last edge; decoder word | 4.09 ns; −64, saturated | tt | schematic, `make bench NAME=reference_loss CORNER=tt` (PFD and TDC as transistors, the logic under d_cosim) |
| PFD reset pulse | 315.7 ps; 438.6 ps | fast; tt | schematic, `signoff sim signoff/avert.toml pfd` at fast and tt, with the clear input of the previous landing; fast again in the `.ci/run` of commit 4094dc1, the same figure |
| PFD dead zone (`pfd_dead_zone`): widest offset, 2 to 500 ps of either sign, answered with the wrong sign or less than half its size; small-offset gain | 0 ps; 0.996 | fast | schematic, `signoff sim signoff/avert.toml pfd --corner fast` of commit 4094dc1, and its `.ci/run` |
| PFD clear: open pulse cleared after clear rises; highest output while held | 382 ps, 0.5 mV; 503 ps, 0.4 mV | fast; tt | schematic, the same runs |
| Divider: shortest clk_div pulse over restarts; highest input clock | 3.397 ns; 5.25 GHz | tt | schematic, `make bench NAME=divider CORNER=tt` (first closed loop) |
| Bandgap: power, settling | 1.67 mW, 0.124 µs | tt | schematic, `make bench NAME=bandgap CORNER=tt` (first closed loop) |

Every block's shortest bench also ran at the crossings of the specification's ranges, outside CI; `doc/crossings.rst` has the results.

### Loop model

The model bench (`make bench NAME=model CORNER=...`) fits the blocks at the corner with short decks and then runs the sampled loop with the RTL under cocotb. The figures below are from `signoff sim signoff/avert.toml model` at each corner on commit 3cd2fce, run twice at fast with the same figures, and the `.ci/run` of commit 4094dc1 gave the same figures at every corner. The `.ci/run` of commit 7fe9818 gave slightly different model figures, because its start-up run was seeded by a noise source that does not repeat (see `doc/failures.md`). Every case runs with the gain calibration on and the TDC dither off.

| Figure | Value | Corner | Source and run |
|---|---|---|---|
| Fitted TDC step; fine gain; DCO temperature coefficient | 5.89 ps, 118.9 kHz, −30.7 ppm/°C | tt | schematic block fits of the model bench |
| Fitted bridge slope; modulator gain; modulator noise a bit | −0.672 rad per unit frequency; −1.28 a rad; 468 µrad (estimate from .noise) | tt | schematic block fits of the model bench |
| DCO start after enable, to 90 % of the settled swing; bias within 1 % | 100.4 ns, 124.5 ns; 166.5 ns, 219.6 ns; 62.3 ns, 77.9 ns | tt; slow; fast | schematic, the model bench's `fit_startup` and `fit_bias` runs (bandgap from its off state, the DCO core with its coil and loads, the tank seeded by the coil's thermal noise) |
| Bandwidth; peaking after gain trim | 1.006 MHz, 1.22 dB; 0.935 MHz, 1.13 dB; 0.973 MHz, 0.72 dB | tt; slow; fast | model on the corner's fits |
| Reference spur | −101.4 dBc; −93.8 dBc; −103.1 dBc | tt; slow; fast | model, from the code sequence and the tank's measured phase step of one code update |
| Random jitter, 10 kHz to 50 MHz (estimate) | 1.71 ps: DCO 0.07, TDC 0.25, reference 0.06 (assumed −150 dBc/Hz source floor), limit cycle 1.69 ps | tt | model with the DCO's phase noise from .noise and the impulse sensitivity |
| DCO phase noise (estimate) | −100.0, −120.0, −140.0 dBc/Hz at 100 kHz, 1 MHz, 10 MHz | tt | schematic, .noise at 32 bias points and 20 charge kicks (model bench of the `.ci/run` of commit 4094dc1) |
| Acquisition, enable to within 0.5 % with the stored setpoint, worst case | 0.101 µs; 0.167 µs; 0.063 µs | tt; slow; fast | model, from the fitted DCO start |
| Phase lock from qualification, worst case | 6.91 µs (a new part with no stored setpoint); 11.96 µs (−40 to 125 °C ramp); 11.68 µs (a new part) | tt; slow; fast | model |
| Holdover, worst case | 955.1 ppm (a reference returning within 200 ppm); 1077.5 ppm (dropout of 10 µs, −417 ps); 972.9 ppm (dropout of 50 µs, −417 ps) | tt; slow; fast | model |
| Holdover period step, worst case | 0.113 %; 0.604 % (a loss 16 cycles after a bank re-centring); 0.076 % | tt; slow; fast | model |
| Holdover with a 10 °C drift (stretch) | 282 ppm; 609 ppm; 52 ppm | tt; slow; fast | model |

![Phase noise by source](doc/phase_noise.png)

The plot is drawn by `model/noise.py` in the `model` bench of an earlier `.ci/run` at tt, before the gain calibration's rework. Its TDC curve is the white quantization of a 5.9 ps step (labelled "dithered" in this drawing); the converter runs without its dither, and the locked quantization pattern from the model's time-domain run carries the rest of the quantization.

### Closed loop

The settling run has the DCO and dividers behavioural (fitted to the `dco` bench's hook-up at that corner), the PFD and TDC as transistors and the logic under d_cosim. The settling run fires its clock 35 ps early so that the step at the PFD comes near 100 ps, and lasts 104 reference cycles. The ten-cycle run has every analog block as transistors with the logic under d_cosim, started in lock with the reference 100 ps early. The whole transistor loop (`make loop-whole`) would take about 9.5 hours at tt on one thread (see `doc/cpu_time.rst`), so CI runs the settling run and the ten-cycle run in its place, as the specification allows.

| Figure | Value | Corner | Source and run |
|---|---|---|---|
| Presets from the chip deck: bank, fine code, frequency, fine gain | 36, 291, 4.80004 GHz, 123.0 kHz a code; 49, 324, 4.80005 GHz, 119.2 kHz; 20, 311, 4.80006 GHz, 125.6 kHz | tt; slow; fast | schematic, `loop` bench of the `.ci/run` of commit 4094dc1 |
| Settling run: first phase error; worst word over the last 64 cycles; `settling_locked` | 106.0 ps, 2 codes, 1; 119.5 ps, 3 codes, 1; 85.3 ps, 1 code, 1 | tt; slow; fast | schematic and behavioural DCO, the same runs |
| Ten-cycle transistor run: DCO cycles per reference cycle; first word; fine code move | 32 in each cycle, +5, +11 codes; 32 in each cycle, +1, +3 codes; 32 in each cycle, +10, +20 codes | tt; slow; fast | schematic, the same runs |
| `locked` (settling and ten-cycle runs together) | 1; 1; 1 | tt; slow; fast | the same runs |
| Power: supplies of the ten-cycle run plus the synthesised logic with the run's activity | 56.11 mW + 12.61 mW = 68.7 mW; 47.70 mW + 12.42 mW = 60.1 mW; 60.03 mW + 12.93 mW = 73.0 mW | tt; slow; fast | schematic; the logic's power is OpenSTA on the run's own port activity |
| Stress: smallest margin of any device voltage to its card limit, 1721 devices | 0.098 V (TDC sampler 45, NMOS Vdb 1.502 V); 0.185 V (TDC sampler 36, NMOS Vds 1.415 V); 0.023 V (TDC sampler 43, NMOS Vdb 1.577 V) | tt; slow; fast | schematic, the same runs |
| Agreement: model against the settling run's phase-step response, rms difference as a share of the step | 3.41 %; 5.59 %; 5.57 % | tt; slow; fast | model, given the run's first phase error as its step, and schematic, the same runs |
| Transistor FLL: error at start, last time outside 0.5 %, final error | −1.50 %, 62.1 µs, −450 ppm (mean of the last 10 µs) | tt | `make fll`: bridge and modulator as transistors, DCO and dividers behavioural |

The chip deck starts the bandgap's inner nodes at the levels of a 1 µs run of the bandgap alone at the same corner, because the operating point of the whole deck at fast and −40 °C leaves the bandgap off; see `doc/failures.md`.

![Lock transient](doc/lock_transient.png)

The plot is from the settling run of the first closed loop at tt.

### Logic

| Figure | Value | Source and run |
|---|---|---|
| Synthesised cells; area | 16,822 cells; 0.229 mm² | Yosys on the typical Liberty, `make -C logic synth` |
| Pre-layout slack with a 5 % derate: setup; hold | +0.570 ns (slow), +3.152 ns (fast); +0.277 ns (slow), +0.118 ns (fast) | OpenSTA, `make -C logic timing` |
| Power | 12.61 mW | OpenSTA with the ten-cycle run's activity at tt (above) |
| Reset test: unknown outputs after reset | 0 | Icarus, `make -C logic reset` |
| Smoke bench | 85 passed | Icarus, `make -C logic test` |
| Logic bench around the model: failures | 12 (P limit, bank step and fitted β in the ±40 % gain cases; see `signoff/pending`) | cocotb and Icarus, `logic` bench of the `.ci/run` of commit 4094dc1 |

### Planted faults

Each fault is a patch in `tests/faults/` that `signoff run` applies to a copy of the project; its first lines say that it is a deliberate test bug. Two are entered in `signoff/avert.toml`; the model-row fault is written and was caught in a `.ci/run`, but is not entered, because its model runs after every bench made that run 121.7 minutes long (`signoff/pending`, `doc/cpu_time.rst`). The fourth, in the layout, comes with the layout.

| Fault | Slip | Caught by | Figure on a patched copy |
|---|---|---|---|
| `fll_sign` (entered) | the FLL's error sign flipped in its default branch (logic) | the smoke bench, `make -C logic test` | the smoke bench fails (`.ci/run` of commit 4094dc1) |
| `pfd_clocks_crossed` (entered) | the up flop clocked by the divided clock and the down flop by the reference (PFD) | row `pfd_dead_zone` | 500 ps at fast (`.ci/run` of commit 4094dc1); small-offset gain −0.996 (pfd bench at fast on a patched copy) |
| `fine_msb_units` (not entered) | fine bit 8's varactors drawn with 512 units a side, the count of both sides, in place of 256 (DCO core) | row `bandwidth` (model) | at tt no bandwidth figure, the phase-step response not that of a stable loop, and 0.736 MHz at fast against 0.75 MHz (`.ci/run` of commit 4094dc1, where it was entered); met at slow, 1.136 MHz (model bench on a patched copy) |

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

Words 0x00 to 0x09 hold the configuration and read back what was written. Words 0x10 to 0x17 report the loop. Unlisted bits read as zero.

| Address | Field | Bits | Reset | Access | Meaning |
|---|---|---|---|---|---|
| 0x00 | `start_locked` | 0 | 0 | read/write | enter Lock on the stored codes at enable, no restart (transistor runs) |
| 0x00 | `stored_valid` | 1 | 0 | read/write | stored setpoint and codes are valid |
| 0x00 | `calibrate` | 2 | 1 | read/write | run the gain calibration in Lock |
| 0x00 | `dither` | 3 | 0 | read/write | TDC dither of half a TDC step at 75 MHz in Lock, once calibrated |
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

Mode codes are 0 Off, 1 Acquire, 2 Coarse, 3 Pull-in, 4 Lock and 5 Holdover. The gains in use follow the written gains until the gain calibration succeeds, and keep them when it flags `cal_error`. A successful calibration sets the P and I gains, the P limit and the bank step from the measured gain alone, taking the typical TDC step of 5.9 ps for the last two. To keep a learned setpoint, read `learned_setpoint` and the learned codes while locked, then write them to words 0x01 and 0x02 and set `stored_valid` before the next enable.

### Co-simulation

The d_cosim wrapper `avert_cosim` leaves the SPI pins idle and presets the fields listed in `cosim_ports.txt` from its input vector, as if the host had written them with `enable` low. It holds `calibrate` and `dither` off, and the Holdover FLL gain at its reset value. The power replay in `power.py` writes the same fields over SPI when `resetb` first rises.

## Getting started

You need the tools listed below on your PATH and the IHP SG13G2 kit under `$PDK_ROOT`. Two commands do everything:

```
make loop     # closed loop at tt, drawing the lock transient into doc/lock_transient.png
make check    # measurement tests, the logic's smoke bench, then sign-off of every configuration
make fll      # transistor FLL of the bridge and modulator at tt (about 30 minutes, outside CI)
```

`.ci/run` installs the Python packages in `requirements.txt` and runs `make all` and `make check`.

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
