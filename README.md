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

First figures of the first closed loop. Every figure is from the schematic (no block is drawn yet), at the corner named, from the run named; `make bench NAME=... CORNER=...` runs `signoff sim` of one bench at one corner. The specification's limits and the met or pending state of each row are what `signoff run` prints; `signoff/pending` lists every row not met yet.

| Figure | Value | Corner | Run |
|---|---|---|---|
| DCO range, lowest to highest frequency | 4.282 to 5.344 GHz | tt | `make bench NAME=dco CORNER=tt` |
| DCO range | 4.074 to 5.107 GHz | slow | `make bench NAME=dco CORNER=slow`, before the bench's hook-up moved into `benches/dco_fixture.spice` |
| DCO range | 4.510 to 5.591 GHz | fast | `make bench NAME=dco CORNER=fast`, as above |
| DCO bank overlap | 282 % (tt), 223 % (slow), 345 % (fast) | all | the same three runs |
| TDC bins, nominal | widest 7.68 ps; boundaries measured at 4.3, 10.5, 18.2, 23.8, 29.6 and 35.7 ps; mean line step 6.4 ps | tt | `signoff sim signoff/avert.toml tdc --corner tt --samples 0` |
| TDC bins, nominal | widest 11.0 ps (bin 37, predicted from the line taps); boundaries measured at 4.3, 14.3, 24.0 and 33.7 ps | slow | `signoff sim signoff/avert.toml tdc --corner slow --samples 0` |
| TDC step under mismatch (`tdc_step`), widest bin of each sample | 14.2 to 16.0 ps in nine samples; sample 2 gave no figure (a stuck conversion, see `doc/failures.md`); limit 15 ps: not met | slow | `.ci/run` (`signoff run`, its 10 fixed-seed samples) |
| TDC conversion, second edge to done, 700 ps width | 2.79 ns (tt), 3.91 ns (slow) | tt, slow | the same two runs |
| PFD reset pulse | 304.5 ps, no dead zone | fast | `make bench NAME=pfd CORNER=fast` |
| Divider: shortest clk_div pulse over restarts | 3.397 ns | tt | `make bench NAME=divider CORNER=tt` |
| Divider: highest input clock | 5.25 GHz | tt | the same run |
| Bandgap: power, settling | 1.67 mW, 0.124 us | tt | `make bench NAME=bandgap CORNER=tt` |
| Presets from the chip deck: bank, fine code, frequency, fine gain | 36, 290, 4.80005 GHz, 122.5 kHz a code | tt | `.ci/run` (`signoff run`, `loop` bench): two free-running runs of the chip deck |
| Settling run, 0.8 us: phase error at the first edge; words within ±4 codes from; words over the last 64 cycles; `settling_locked` | 135 ps; cycle 35 on; −1 to −3 codes (last error −11 ps); 1 | tt | the same run |
| Ten-cycle transistor run: DCO cycles per reference cycle; words; fine code | 32 in each of 10 cycles; 0, 0, 0 while the capture pipeline fills after reset, then +5 to +7; 290 to 301 (right sign: the clock was late); `locked` = 1 | tt | the same run |
| Power: supplies of the ten-cycle run (last 5 cycles) plus the synthesised logic with the run's activity | 55.75 mW + 4.50 mW = 60.25 mW | tt | the same run; logic power from OpenSTA on the run's port activity |
| Stress: smallest margin of any device voltage to its card limit | 0.098 V (TDC sampler 20, NMOS Vds 1.502 V) over 1697 devices | tt | the same run |
| Slow corner: presets; settling run; ten-cycle run; `locked` | bank 49, fine 321; within ±4 codes from cycle 43 on, last 64 words −2 to +2; counts 32 in every cycle, words +2 to +3, fine code +5; 1 | slow | the same run |
| Slow corner: power; stress margin | 47.40 mW + 4.40 mW = 51.80 mW; 0.180 V (TDC sampler 20, NMOS Vds 1.420 V) | slow | the same run |
| Fast corner: presets; settling run; ten-cycle run; `locked` | bank 20, fine 310; within ±4 codes from cycle 27 on, last 64 words −1 to −2; counts 32 in every cycle, words +11 to +13, fine code +21; 1 | fast | the same run |
| Fast corner: power; stress margin | 59.72 mW + 4.65 mW = 64.37 mW; 0.017 V (DCO fine cell 7, NMOS Vdb 1.583 V) | fast | the same run |
| FLL: error at start, time to within 0.5 %, final error | −1.50 %, 34.5 us, −665 ppm (mean of the last 10 us) | tt | the same run; FLL run with bridge and modulator as transistors, DCO and dividers behavioural |

The settling run has the DCO and dividers behavioural (fitted to the `dco` bench's hook-up at that corner), the PFD and TDC as transistors and the logic under d_cosim. The ten-cycle run has every analog block as transistors with the logic under d_cosim, started in lock with the reference 100 ps early. The whole transistor loop (`make loop-whole`) would take about 9.5 hours at tt on one thread (see `doc/cpu_time.rst`), so CI runs the settling run and the ten-cycle run in its place, as the specification allows; the whole run stays a make target and has not been run to its end.

![Lock transient](doc/lock_transient.png)

The plot is from the settling run of `make loop` at tt with a 1.0 us run, before the run was shortened to 0.8 us; its words over the first 119 cycles are the same as those of the CI run above.

## Getting started

You need the tools listed below on your PATH and the IHP SG13G2 kit under `$PDK_ROOT`. Two commands do everything:

```
make loop     # closed loop at tt, drawing the lock transient into doc/lock_transient.png
make check    # measurement tests, the logic's smoke bench, then sign-off of every configuration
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

Only the last line of `signoff run` counts: `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything that failed stands on `signoff/pending`, the list of what is not met or not built yet, which CI prints after every run.

## Layout

| Folder | Contents |
|---|---|
| `circuits/` | one SPICE subcircuit per block, written by hand; the TDC's file is written by `circuits/make_vernier_tdc.py`, which holds its cells and writes the 64 stages |
| `logic/` | SystemVerilog, one module per file, top `avert_logic`, the d_cosim wrapper and its build |
| `benches/` | ngspice decks of each block, the closed-loop bench `loop.py` and the measurement code |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | pytest cases of the measurement code, the logic's smoke bench |
| `doc/` | design review, design failures, CPU times, plots |
