Corner crossings
================

The sign-off corners move process, passives, supplies and temperature together. Slow is ss with
wcs passives and bipolars at 1.14 V, 2.375 V and 125 °C, and fast is ff with bcs passives and
bipolars at 1.26 V, 2.625 V and −40 °C. The specification's ranges (1.2 V and 2.5 V, both ±5 %,
−40 to 125 °C) also allow the crossings below, which no CI corner covers. Each block's shortest
bench was run once at each crossing, on the schematic, outside CI. The vernier TDC was run at the
two crossings that bear on its step, slow and cold and fast and hot at low supply.

.. list-table::
   :header-rows: 1
   :widths: 30 10 18 10 10 10

   * - Crossing
     - Devices
     - Resistors, capacitors, npn
     - vdd
     - vcc
     - Temperature
   * - ``slow_cold``: slow and cold
     - ss
     - wcs
     - 1.14 V
     - 2.375 V
     - −40 °C
   * - ``fast_hot_low``: fast and hot at low supply
     - ff
     - bcs
     - 1.14 V
     - 2.375 V
     - 125 °C
   * - ``fast_devices_slow_passives``
     - ff
     - wcs
     - 1.26 V
     - 2.625 V
     - −40 °C
   * - ``slow_devices_fast_passives``
     - ss
     - bcs
     - 1.14 V
     - 2.375 V
     - 125 °C

Running a crossing
------------------

A crossing is a corner of ``benches/crossings.toml``, a sign-off configuration of kind ``models`` that lists the same cells and
benches as ``signoff/avert.toml`` and holds the four corners of the table. Keep that configuration outside ``signoff/``, because CI runs every configuration there. Run
one bench at one crossing from the project's root, for example::

   signoff sim benches/crossings.toml cml_divider --corner slow_cold

The commands in the table below are of this form. CPU time is that of ``signoff sim`` and its
ngspice runs together, on one thread, on a machine shared with other runs.

Results
-------

A block works at a crossing when its bench shows the function that its first-cut target names: the
CML divider divides by two up to 6 GHz, the converter's duty is 50 % ± 5 %, the buffer gives at
least 0.8 Vppd with edges of at most 40 ps, the PFD's reset pulse is at least 100 ps with no dead
zone, the TSPC divider's shortest pulse over restarts is at least 3 ns and it divides a 3.12 GHz
clock, the bandgap settles within 4 µs, the bridge's phase falls with frequency, and the modulator's
mean moves monotonically with the drive frequency. The bridge balance moves from 7.77 MHz
(``slow_cold``) to 11.40 MHz (``fast_hot_low``) with the passives and temperature, as expected, and
the FLL acts only from a learned or stored setpoint. At ``slow_cold`` the modulator therefore reads
0.63 at 9.375 MHz rather than mid-scale, and still follows the drive.

.. list-table::
   :header-rows: 1
   :widths: 14 30 40 8 8

   * - Block
     - Command
     - Figures
     - Works
     - CPU
   * - ``dco_core``
     - ``signoff sim benches/crossings.toml dco_gain --corner slow_cold``
     - frequency_ghz 4.538, fine_step_khz 98.83, bank_step_mhz 15.39, swing_vppd 1.863, vcc_ma 4.449
     - yes
     - 104 s
   * - ``dco_core``
     - ``signoff sim benches/crossings.toml dco_gain --corner fast_hot_low``
     - frequency_ghz 4.947, fine_step_khz 127.1, bank_step_mhz 15.44, swing_vppd 2.224, vcc_ma 7.63
     - yes
     - 95 s
   * - ``dco_core``
     - ``signoff sim benches/crossings.toml dco_gain --corner fast_devices_slow_passives``
     - frequency_ghz 4.535, fine_step_khz 112.7, bank_step_mhz 15.44, swing_vppd 2.199, vcc_ma 5.173
     - yes
     - 99 s
   * - ``dco_core``
     - ``signoff sim benches/crossings.toml dco_gain --corner slow_devices_fast_passives``
     - frequency_ghz 4.951, fine_step_khz 113.7, bank_step_mhz 15.39, swing_vppd 2.211, vcc_ma 7.63
     - yes
     - 101 s
   * - ``cml_divider``
     - ``signoff sim benches/crossings.toml cml_divider --corner slow_cold``
     - f_out_ratio_4g2 0.5, f_out_ratio_4g8 0.5, f_out_ratio_6g0 0.5, swing_vppd_6g0 0.6396, icc_ma 3.08
     - yes
     - 33 s
   * - ``cml_divider``
     - ``signoff sim benches/crossings.toml cml_divider --corner fast_hot_low``
     - f_out_ratio_4g2 0.5, f_out_ratio_4g8 0.5, f_out_ratio_6g0 0.5, swing_vppd_6g0 0.6654, icc_ma 3.879
     - yes
     - 30 s
   * - ``cml_divider``
     - ``signoff sim benches/crossings.toml cml_divider --corner fast_devices_slow_passives``
     - f_out_ratio_4g2 0.5, f_out_ratio_4g8 0.5, f_out_ratio_6g0 0.5, swing_vppd_6g0 0.7064, icc_ma 3.494
     - yes
     - 27 s
   * - ``cml_divider``
     - ``signoff sim benches/crossings.toml cml_divider --corner slow_devices_fast_passives``
     - f_out_ratio_4g2 0.5, f_out_ratio_4g8 0.5, f_out_ratio_6g0 0.5, swing_vppd_6g0 0.6665, icc_ma 3.879
     - yes
     - 28 s
   * - ``cml_to_cmos``
     - ``signoff sim benches/crossings.toml cml_to_cmos --corner slow_cold``
     - duty_pct 50.73, f_clk_ghz 2.4, idd_ua 545.9
     - yes
     - 131 s
   * - ``cml_to_cmos``
     - ``signoff sim benches/crossings.toml cml_to_cmos --corner fast_hot_low``
     - duty_pct 49.91, f_clk_ghz 2.4, idd_ua 679.4
     - yes
     - 117 s
   * - ``cml_to_cmos``
     - ``signoff sim benches/crossings.toml cml_to_cmos --corner fast_devices_slow_passives``
     - duty_pct 49.76, f_clk_ghz 2.4, idd_ua 707
     - yes
     - 130 s
   * - ``cml_to_cmos``
     - ``signoff sim benches/crossings.toml cml_to_cmos --corner slow_devices_fast_passives``
     - duty_pct 50.23, f_clk_ghz 2.4, idd_ua 583.5
     - yes
     - 140 s
   * - ``tspc_divider``
     - ``signoff sim benches/crossings.toml divider --corner slow_cold``
     - min_pulse_ns 3.419, fmax_ghz 3.3, free_period_ns 6.667, timeout_ns 34.05
     - yes
     - 927 s
   * - ``tspc_divider``
     - ``signoff sim benches/crossings.toml divider --corner fast_hot_low``
     - min_pulse_ns 3.388, fmax_ghz 5.4, free_period_ns 6.667, timeout_ns 33.27
     - yes
     - 860 s
   * - ``tspc_divider``
     - ``signoff sim benches/crossings.toml divider --corner fast_devices_slow_passives``
     - min_pulse_ns 3.379, fmax_ghz 6.45, free_period_ns 6.667, timeout_ns 32.86
     - yes
     - 1016 s
   * - ``tspc_divider``
     - ``signoff sim benches/crossings.toml divider --corner slow_devices_fast_passives``
     - min_pulse_ns 3.42, fmax_ghz 3.45, free_period_ns 6.667, timeout_ns 34.06
     - yes
     - 881 s
   * - ``pfd``
     - ``signoff sim benches/crossings.toml pfd --corner slow_cold``
     - reset_ps 588.3, dead_zone_ps 0, small_offset_gain 0.9623
     - yes
     - 343 s
   * - ``pfd``
     - ``signoff sim benches/crossings.toml pfd --corner fast_hot_low``
     - reset_ps 387.4, dead_zone_ps 0, small_offset_gain 1.019
     - yes
     - 255 s
   * - ``pfd``
     - ``signoff sim benches/crossings.toml pfd --corner fast_devices_slow_passives``
     - reset_ps 308.9, dead_zone_ps 0, small_offset_gain 0.9982
     - yes
     - 272 s
   * - ``pfd``
     - ``signoff sim benches/crossings.toml pfd --corner slow_devices_fast_passives``
     - reset_ps 594.2, dead_zone_ps 0, small_offset_gain 0.9895
     - yes
     - 283 s
   * - ``clock_buffer``
     - ``signoff sim benches/crossings.toml clock_buffer --corner slow_cold``
     - swing_vppd 0.8982, rise_ps 31.84, fall_ps 31.82, icc_ma 11
     - yes
     - 3 s
   * - ``clock_buffer``
     - ``signoff sim benches/crossings.toml clock_buffer --corner fast_hot_low``
     - swing_vppd 1.093, rise_ps 27.9, fall_ps 27.89, icc_ma 14.77
     - yes
     - 4 s
   * - ``clock_buffer``
     - ``signoff sim benches/crossings.toml clock_buffer --corner fast_devices_slow_passives``
     - swing_vppd 1.171, rise_ps 32.7, fall_ps 32.69, icc_ma 14.44
     - yes
     - 4 s
   * - ``clock_buffer``
     - ``signoff sim benches/crossings.toml clock_buffer --corner slow_devices_fast_passives``
     - swing_vppd 0.9847, rise_ps 27.6, fall_ps 27.59, icc_ma 13.32
     - yes
     - 4 s
   * - ``wien_bridge``
     - ``signoff sim benches/crossings.toml wien_bridge --corner slow_cold``
     - f0_mhz 7.772, sens_mrad_per_mhz -74.08
     - yes
     - 138 s
   * - ``wien_bridge``
     - ``signoff sim benches/crossings.toml wien_bridge --corner fast_hot_low``
     - f0_mhz 11.4, sens_mrad_per_mhz -73.87
     - yes
     - 142 s
   * - ``wien_bridge``
     - ``signoff sim benches/crossings.toml wien_bridge --corner fast_devices_slow_passives``
     - f0_mhz 7.896, sens_mrad_per_mhz -73.56
     - yes
     - 148 s
   * - ``wien_bridge``
     - ``signoff sim benches/crossings.toml wien_bridge --corner slow_devices_fast_passives``
     - f0_mhz 11.27, sens_mrad_per_mhz -74.11
     - yes
     - 146 s
   * - ``bridge_modulator``
     - ``signoff sim benches/crossings.toml bridge_modulator --corner slow_cold``
     - mean_at_m1pct 0.6211, mean_at_0 0.6328, mean_at_p1pct 0.6406, slope_per_unit 0.9766
     - yes
     - 870 s
   * - ``bridge_modulator``
     - ``signoff sim benches/crossings.toml bridge_modulator --corner fast_hot_low``
     - mean_at_m1pct 0.2734, mean_at_0 0.2812, mean_at_p1pct 0.293, slope_per_unit 0.9766
     - yes
     - 822 s
   * - ``bridge_modulator``
     - ``signoff sim benches/crossings.toml bridge_modulator --corner fast_devices_slow_passives``
     - mean_at_m1pct 0.6172, mean_at_0 0.625, mean_at_p1pct 0.6367, slope_per_unit 0.9766
     - yes
     - 777 s
   * - ``bridge_modulator``
     - ``signoff sim benches/crossings.toml bridge_modulator --corner slow_devices_fast_passives``
     - not run
     - pending
     - 
   * - ``bandgap``
     - ``signoff sim benches/crossings.toml bandgap --corner slow_cold``
     - ibias_dco_ua 171.8, settle_us 0.202, power_mw 1.366
     - yes
     - 4 s
   * - ``bandgap``
     - ``signoff sim benches/crossings.toml bandgap --corner fast_hot_low``
     - ibias_dco_ua 223.1, settle_us 0.164, power_mw 1.768
     - yes
     - 5 s
   * - ``bandgap``
     - ``signoff sim benches/crossings.toml bandgap --corner fast_devices_slow_passives``
     - ibias_dco_ua 193, settle_us 0.094, power_mw 1.693
     - yes
     - 6 s
   * - ``bandgap``
     - ``signoff sim benches/crossings.toml bandgap --corner slow_devices_fast_passives``
     - ibias_dco_ua 209.3, settle_us 0.188, power_mw 1.665
     - yes
     - 4 s

The ``bridge_modulator`` bench has not been run at ``slow_devices_fast_passives`` yet. It takes
about 14 minutes of CPU at each crossing, and the row stands as pending.

DCO
---

At the three corners the coverage comes from the ``dco`` bench, every bank code at both fine ends
(``signoff sim signoff/avert.toml dco --corner tt``, and ``slow``). At fast the bench ran out of its
20 minutes on the shared machine after 124 of its 128 runs, so the fast figures come from the same
bench and the same fast corner in the crossings configuration, which allows 40 minutes. At the crossings the same fixture and
measurement (a ten-cycle period after 0.6 ns) run at the lowest and highest codes and at both fine
ends of banks 0, 1, 32, 33, 62 and 63. The fine range is then known at banks 0, 32 and 62 only.

The stress comes from a free-running run of 10 ns of the ``dco`` bench's fixture (core, coil, CML
divider, converter and buffer loads) at bank 0, fine 0 and at bank 63, fine 511. The margin of every
DCO device voltage to its model card limit is taken over the whole run by ``benches/devices.py``. The
loop bench measures the same margins over its ten-cycle run, with the bandgap supplying the bias.

.. list-table::
   :header-rows: 1
   :widths: 18 14 12 14 24 9 9

   * - Corner or crossing
     - Lowest to highest
     - Fine range in bank steps (overlap)
     - Fine step at bank 32
     - Smallest stress margin
     - CPU, coverage
     - CPU, stress runs
   * - tt
     - 4.282 to 5.344 GHz
     - 3.82 (282 %)
     - 114.8 kHz at 4.70 GHz
     - 0.264 V, pair Vce 1.336 V, bank 63 fine 511
     - 816 s
     - 13 s, 15 s
   * - slow
     - 4.074 to 5.106 GHz
     - 3.24 (224 %)
     - 95.7 kHz at 4.49 GHz
     - 0.363 V, fine bit 2 inverter Vdb 1.237 V, bank 0 fine 0
     - 828 s
     - 15 s, 18 s
   * - fast
     - 4.510 to 5.591 GHz
     - 4.46 (346 %)
     - 135.5 kHz at 4.94 GHz
     - 0.134 V, cascode Vce 1.467 V, bank 63 fine 511
     - 951 s
     - 21 s, 23 s
   * - ``slow_cold``
     - 4.096 to 5.145 GHz
     - 3.28 (228 %)
     - 99.2 kHz at 4.51 GHz
     - 0.285 V, pair Vce 1.315 V, bank 63 fine 511
     - 70 s
     - 18 s, 18 s
   * - ``fast_hot_low``
     - 4.494 to 5.558 GHz
     - 4.29 (329 %)
     - 128.1 kHz at 4.92 GHz
     - 0.313 V, fine bit 8 inverter Vdb 1.287 V, bank 0 fine 0
     - 75 s
     - 14 s, 17 s
   * - ``fast_devices_slow_passives``
     - 4.090 to 5.151 GHz
     - 3.79 (279 %)
     - 113.5 kHz at 4.51 GHz
     - 0.191 V, fine bit 2 inverter Vdb 1.409 V, bank 0 fine 0
     - 66 s
     - 16 s, 18 s
   * - ``slow_devices_fast_passives``
     - 4.501 to 5.552 GHz
     - 3.84 (284 %)
     - 114.4 kHz at 4.92 GHz
     - 0.331 V, pair Vce 1.269 V, bank 63 fine 511
     - 66 s
     - 18 s, 19 s

Every row holds the coverage rows (4.68 GHz or lower, 4.92 GHz or higher, 10 % overlap), and the
fine range spans at least three bank steps. Near 4.8 GHz the fine step is 119.5 kHz at tt (bank 36),
114.7 kHz at slow (bank 49) and 121.2 kHz at fast (bank 20). The smallest margin anywhere is the
cascode's Vce at fast at the highest code, where the tank swings most.

Outside the listed crossings, ff at 125 °C with 2.625 V and bcs passives was tried as well. At
bank 0, fine 0 the margin is 0.165 V (fine bit 8 inverter Vdb 1.435 V), and at bank 63, fine 511 the
run stopped at 1.44 ns with a time step too small in the bias reference transistor, so that point has
no figure.

Fine cell stress
~~~~~~~~~~~~~~~~

The first closed loop read a fine-cell margin of 17 mV at fast. The tank swing is not the cause. Once
the tank runs, the fine node stays between −0.09 and 0.72 V at fast, and every fine-cell device stays
at least 0.33 V inside its limits at every corner and crossing. The 1.58 V is reached in the first
0.1 ps of the run. The kit's NQS varactor
(``rfmode=1``) starts a transient with its channel charge out of balance, and every gate that the
code holds at vdd jumps about 0.3 V before its inverter pulls it back. The jump appears with no
tank at all, in a deck of one varactor and its inverter on DC sources, so it is a property of the
model's start. It still counts in the loop's stress figure, which is taken over the whole run.

Hold capacitors on the gates of fine bits 3 to 8 (5 to 160 fF, about the gate capacitance of their
varactors) halve the jump. In the stress run at fast, bank 0, fine 0 the fine bit 8 gate reached
1.578 V (0.022 V of margin) before the change and reaches 1.414 V (0.186 V) after it, and 1.435 V
with ff at 125 °C and 2.625 V. At the loop's preset code at fast (bank 20, fine 310) the same run
gives 0.179 V (fine bit 7 inverter Vdb 1.421 V), where the first loop's ten-cycle run read 0.017 V.
The tuning does not move, because the gate node of each bit is shared
by the two sides of the tank and carries no differential signal. Raising the varactor bias from
vdd/4 to vdd/2 would give the same margin, but it leaves the on varactors barely inverted at ss, and
the fine range falls to about 1.8 bank steps at slow and 1.3 at slow and cold, so that was not done.

Vernier TDC
~~~~~~~~~~~

The ``tdc`` bench ran once at each of the two crossings with its nominal devices (no mismatch
samples), after the converter's redesign, through a configuration with the same corners.

.. list-table::
   :header-rows: 1
   :widths: 24 14 22 14 14 12

   * - Crossing
     - Widest bin
     - Mean step (even and odd bins)
     - First boundary
     - Width to done
     - CPU
   * - ``slow_cold``
     - 6.3 ps (bin 41)
     - 5.2 ps (4.3 and 6.1 ps)
     - 8.0 ps
     - 3.56 ns
     - about 530 s
   * - ``fast_hot_low``
     - 8.4 ps (bin 33)
     - 7.6 ps (7.3 and 8.0 ps)
     - 4.4 ps
     - 2.45 ns
     - about 505 s

Both stay under the 15 ps of the ``tdc_step`` row. The first boundary moves from 4.3 ps at slow to
8.0 ps at slow and cold, because the stop path's trim does not track the samplers' set-up time over
temperature, so the zero bin widens in the cold; it stands on ``signoff/pending``.

