# Avert registers

The host reaches the loop logic through an SPI slave and a register file clocked by `sclk` and reset only by the power-on `resetb`. Because neither needs `clk_div`, you can write the stored setpoint, codes and gains while `enable` is low, before the DCO runs. Writes are accepted only while `enable` is low, so the configuration reaches the `clk_div` logic as constants. The status words are brought into the `sclk` domain by two flops per bit, clocked by `sclk` itself.

## Frame

A frame is 24 bits, sent MSB first with `csb` low. `mosi` is sampled on the rising edge of `sclk`, and `miso` changes on the falling edge. Keep `sclk` low while `csb` is high, and deselect once after power-up so the bit counter starts from zero.

| Bits | Content |
|---|---|
| 23 | 1 to read, 0 to write |
| 22:16 | address |
| 15:0 | data, written on the 24th rising edge, or read on `miso` from the eighth falling edge on |

A status word that changes during a frame can be read torn, since its bits are synchronised one by one. Read it twice if it may be changing.

## Register map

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

## Reference dither and lock offset

In Lock, with `dither` set, the output `dither_level[1:0]` carries a new pseudo-random level on every falling edge of `clk_div`. The level selects the load of the reference buffer ahead of the PFD, and level k delays the reference by about k quarters of a converter step, which lowers the word. The decoder adds k quarter codes back to the word of the comparison made at the next rising edge, so the filter and the lock detector work on a word with two fractional bits. A saturated word, or one forced by a PFD pulse still open at mid-cycle, gets no correction. Outside Lock, or with `dither` clear, the level is 0.

The filter subtracts `lock_offset` from every unsaturated word in every mode, in the proportional and the integral path, so the loop settles with the converter word at `lock_offset` rather than at zero. A positive offset puts `clk_div` later than the reference. A saturated or forced word enters both paths as plus or minus 64 codes less only the phase offset, because it gives only the sign of an error beyond the converter's range. Pull-in then slews equally fast either way. The lock detector, the phase offset held after a restart from Holdover and its bleed all see the word less `lock_offset` and plus the dither level. Saturation and the range checks use the raw word.

## Gains and learning

Mode codes are 0 Off, 1 Acquire, 2 Coarse, 3 Pull-in, 4 Lock and 5 Holdover. The gains in use follow the written gains until the gain calibration succeeds, and keep them when it flags `cal_error`. A successful calibration sets the P and I gains, the P limit and the bank step from the measured gain alone, taking the typical TDC step of 5.9 ps for the last two. To keep a learned setpoint, read `learned_setpoint` and the learned codes while locked, then write them to words 0x01 and 0x02 and set `stored_valid` before the next enable.

## Co-simulation

The d_cosim wrapper `avert_cosim` leaves the SPI pins idle and presets the fields listed in `cosim_ports.txt` from its input vector, as if the host had written them with `enable` low. It holds `calibrate` off. The reference dither, the lock offset and the Holdover FLL gain keep their reset values, and `dither_level` is an output of the wrapper. The power replay in `power.py` writes the same fields over SPI when `resetb` first rises.
