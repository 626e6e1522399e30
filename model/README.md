# Loop model

The model is a sampled loop with one step per reference cycle, wrapped around the RTL itself. Python holds the physics of the DCO, the dividers, the PFD and vernier TDC, the reference and the bridge modulator. Icarus runs `avert_logic` under cocotb, and the model drives every clk_div and ref_in edge, the converter's thermometer, sign, done, up and down, and the modulator bit, and reads the bank and fine codes back. No part of the filter, the FLL or the sequencer is written again in Python.

## Use

```python
from model import evaluate, load_parameters, phase_step

params = load_parameters("tests/cases/model_tt_hand.json")   # or the corner's fit
figures = evaluate(params, folder)       # figures of the model rows, and figures["cases"], one line a case
errors = phase_step(params, folder)      # phase error per reference cycle after a 100 ps step
```

The corner's parameters come from `benches/model_fits.py`, which runs the block decks in ngspice (one module a block: `dco_fit`, `converter_fit`, `dither_fit`, `restart_fit`, `bridge_fit` and `phase_noise`) and hands the model a plain `Parameters`. Nothing in `model/` drives ngspice or imports from `benches/`.

`evaluate` shares the cases out between four Icarus sessions, longest first, and runs them side by side (`AVERT_MODEL_SESSIONS` sets fewer on a shared machine). Its result maps each row to its figure; `figures.cases` holds one line a case and `figures.cpu_s` the simulators' CPU time, and the lines are also written to `model_cases.txt` in the folder. A row whose cases could not run, or ran without the trim they assume (no learned setpoint, no finished gain calibration), is returned as NaN, and the case lines say why. A lock row with a case that never locked is returned as the longest such case's length from its first Pull-in, which is a lower bound, and `figures.bounds` holds a line for that row. The model bench prints these figures like any other and writes the bound's line to stderr, so the row fails on its figure while every other row is still judged. A row returned as NaN is left out of the bench's output with a line on stderr, so signoff fails that row alone and still judges the others.

`phase_step` starts in Lock on the preset codes with calibration off and the register block's reset gains, dither and lock offset, as the transistor runs' wrapper sets them. Pass `registers={"gain_p_mant": 26, ...}` with the field names of `model/registers.py` to match the settings of a transistor run.

## Equations

| Block | Model |
|---|---|
| DCO | f = (bank_hz[b] + fine_hz_per_code[b] (c − 256) + curvature_hz (c − 256)²)(1 + TC (T − T_fit)); a new code reaches the tank code_update_s after the rising clk_div edge, and a code change delays the output by update_phase_step_s |
| Dividers | clk_div rises every 32 DCO cycles; at the first falling edge with align high it holds low, and it restarts on the first 2.4 GHz edge of its own grid at least restart_delay_s after the next reference edge, or on the first one 26.7 ns after the hold; the PFD stays clear for clear_release_s after the rising edge at which align falls, so the first pulse after a restart opens on the first edge after that |
| PFD | up set by the reference, down by clk_div, both cleared when both are set and held clear while align is high; the pulse still open at the falling clk_div edge drives up or down into the logic |
| Reference dither | the reference reaches the PFD dither_delays_s[k] later, k being the logic's `dither_level` at the reference edge; the logic adds k back as k quarter codes |
| TDC | word = (boundaries at or below t_div − t_ref − dither_delays_s[k]) − range, counting the fitted boundaries of words 0 to +15 and then one every step out to ±range. count = \|word\|, and sign is set for a positive word or for a zero word above the sign boundary. Parameters without a table keep count = min(range, round(\|t_div − t_ref − dither_delays_s[k] + offset\| / step)), sign set when the clock is late. done comes at the next falling clk_div edge |
| Bridge | φ = bridge_rad_per_frac (f / f_balance − 1), with f the mean over the last bit period |
| Modulator | second-order one-bit loop on mean = offset + gain (φ + n), n white with modulator_noise_rad_rms per bit |

The phase error in every result is t_div − t_ref in seconds, positive when the clock is late, one value per conversion. It is the output's own phase and leaves out the dither's delay, which only the converter sees.

## Cases

| Row | Cases |
|---|---|
| holdover_ppm, holdover_step_pct | loss at eight points of the cycle, late last edge, runt, return within 200 ppm and 0.3, 1 and 3 % off, dropouts of 10, 50 and 150 µs with restart errors of −417, 0 and +417 ps, a second loss in Pull-in after a holdover, a loss 1, 6, 11 and 16 cycles after a bank re-centring, a loss in the first Pull-in |
| holdover_drift_ppm | a 10 °C ramp over the 200 µs of holdover |
| acquire_us | stored codes and setpoint at the trim's temperature, eight reference phases, bank one code up and down, codes 0.6 bank step off |
| phase_lock_us | the same cases when the reference comes: stored setpoint loaded, no reference at enable, at the trim's temperature |
| phase_relock_us | every relock after a holdover, in the holdover and dropout chains and after a re-centring |
| new_part_lock_us | a new part with no stored setpoint, through Coarse |
| ramp_lock_us | a −40 to 125 °C ramp in Lock that must keep Lock |
| off_trim_lock_us | stored fine code near each end with a 50 °C change, and the reference present at enable |
| bandwidth_mhz, peaking_db | an 80 ps step after the gain calibration, fitted with y[k+1] = y[k] − α e[k−dp] − β Σe[k−di] |
| jitter_ps, spur_dbc | the fitted response and 4096 locked cycles through `model/noise.py`, with the dither's residual (dither_delays_s[k] − k s / 4, s the mean width of Lock's bins +9 and +10) as a white source |

The holdover cases run one after another on one learned setpoint, which saves the 440 µs of learning per case. A case that ends without relock starts its chain again. Every case runs with the register block's reset values for the gain calibration (on), the reference dither (on) and the lock offset (10 codes), so Lock holds clk_div about 10 converter codes late.

## Stretches without a reference

While no reference edge is due and the PFD rests, the wrapper `model_top` (written into the build folder from the ports of `avert_logic`) clocks the logic by itself and takes the modulator bits from a 32-bit queue. Python wakes every 256 cycles and on each new code or mode. In these stretches a new code takes effect at the next rising edge, not code_update_s after it, because no phase is measured there.
