# Design failures

Each entry is a failure met while building and revising the closed loop, with its cause and the fix now in the design. Figures are from the schematic.

## CML divide-by-2

**Clock-pair Vce at the card limit.** With 0.35 V on the bias reference, the idle clock transistor's collector floated up towards vcc − 0.6 V and its Vce reached 1.599 V at slow. The reference now carries 0.5 V (2.5 kΩ), which lifts the tail and leaves 0.12 V of margin.

**Follower Vce over the limit with a 1.0 V tank.** The input followers reached 1.634 V Vce at fast. A 170 Ω collector resistor now trades 0.1 V of Vce for Vbc.

**Input swing too large.** A lone 12 fF coupling capacitor put ±0.49 V on the follower bases, which drew 5 mA and raised the output swing to 0.59 V. The coupling is now a capacitive divider, 15 fF in series and 12 fF in shunt.

## Clock buffer

**Output bias pulled down at slow.** Base current (beta about 200) pulled the output-pair bias from vcc − 0.55 V to vcc − 0.72 V, and the output pair's Vce reached 1.617 V. The bias divider is now stiffer, with 2 kΩ bias resistors.

**Sink drain over the limit with a 1.0 V tank.** The HV NMOS sink's Vdb reached 1.616 V at fast, against the card's 1.6 V. Each sink now has 250 Ω in series instead of 150 Ω.

## CML-to-CMOS converter

**No output at slow and cold.** With MIM coupling and self-biased inverters alone, the converter did not toggle at ss, −40 °C and 1.14 V. Biased at their threshold, the inverters run near subthreshold (3.6 µA through 1 µm / 2 µm) and have no gain at 2.4 GHz from the divider's 0.35 V swing, so the cross-coupled keeper latched. An NMOS preamplifier now precedes the inverters.

**Duty cycle still settling at the measurement.** The duty read 47.6 % at slow and cold 4 ns into the run, because the bias network's time constant was 10 ns. The input resistors are now 20 kΩ and the feedback resistors 100 kΩ, and the duty settles in under 4 ns.

## Loop logic

**Filter path too slow at the slow corner.** The first cut put popcount, multiply, rounding, shift, limit, add and clamp in two stages and had −2.4 ns of setup slack with the 5 % derate, the popcount alone taking about 5 ns. The magnitude is now a carry-save count in the capture stage, the limit and clamp compares sit beside the final adder, the re-centring decision is registered, and the integral path lands one cycle later. Pre-layout slack is now +0.82 ns at slow.

**FLL step too slow.** A one-cycle 17 × 5 multiply with a 39-bit shift had −9.5 ns of slack at slow. The FLL step is now formed serially (shift and add, then scaling, then an integrator add in two halves), since a reading arrives only once per 1024 cycles.

**Integral product overflowed.** `{magnitude * i_mant, 16'd0}` is self-determined at 7 bits and overflowed above 7 codes. The smoke bench's +40-code slope case caught it; the product is now 12 bits wide.

## Co-simulation

**Wide d_cosim ports lost bits.** ngspice's Verilator shim builds bit masks as `1 << n` on an int, so bits above 31 of a port were dropped. The wrapper now carries the vectors as 32-bit words, and the build checks the shim's port order against the port list.

**Two Verilator libraries in one run crashed ngspice.** The behavioural DCO and dividers of the settling run were first a second d_cosim library beside the logic's, and ngspice stopped with a segmentation fault. The bench now builds the logic and the behavioural clock into one library for those runs.

**Zero delay stalled the behavioural clock.** When a wait of the behavioural divider rounded to zero femtoseconds, Verilator ran a zero delay, which it was built to refuse, and ngspice hung. The model now toggles at once when less than one time step remains.

## DCO

**First cut far above the target.** The first core oscillated near 6.1 GHz, because the tank's capacitance had been under-estimated. The tank was re-sized to centre the range on 4.8 GHz.

**Fine step too large.** Each fine varactor step came through a series MIM capacitor 2.4 times too large for the planned step. The series capacitor was made smaller.

**Cascode and tail stress; bootstrap too strong.** The cascode and tail devices exceeded the card's limits, and a first fix that drove the cascode bases with too much of the tank swing cost headroom. The cascode bases now take about a third of the swing; the ``stress`` row holds the result.

**Bank bias loaded the tank.** The bias network of the bank cells pulled the loaded Q down to about 14. It was re-sized.

**Fine range short at slow.** At the slow corner the fine range covered 2.9 bank steps against the three that re-centring needs; the fine cells were widened.

**Fine-cell gates over the card limit at the start of a run.** The kit's NQS varactor (``rfmode=1``) starts a transient with its channel charge out of balance, so every fine gate held at vdd jumped about 0.3 V in the first 0.1 ps, to 1.578 V at fast (0.022 V of margin), and the loop's stress figure counts it. The tank swing was not the cause. Capacitors of 5 to 160 fF from the gates of fine bits 3 to 8 to ground halve the jump to 1.414 V at fast and leave the tuning unchanged. Raising the varactor bias to vdd/2 would do the same, but it cuts the fine range to 1.3 bank steps at slow and cold.

**Bench: slow start and doubled run time.** A start-up kick through the pair's bases took several nanoseconds to build up the swing; the benches now start the tank from an initial condition. ``reltol=1e-4`` pulled the step of a running tank to about 2 ps and doubled the run time, so the default tolerances stay (``benches/integration.spice``). ``alterparam`` without ``reset`` kept the old operating point.

## TSPC divider and PFD

**Restart retiming late at slow.** Retiming the restart from a ripple stage came too late at the slow corner, and a gated clock in the retiming could make a runt pulse; both were redesigned in the retiming path, which the ``divider`` bench checks over restarts across a whole reference cycle.

**Weak clock buffer and slow release.** The divider's input clock buffer was too weak for its load, and the release after a restart was slow at the slow corner; both were re-sized.

**Bench pitfalls.** Reference phases in 417 ps steps could miss the worst restart phase, so the bench steps finer across a whole reference cycle; ``.ic`` on flop outputs fought the flops' own state; the operating point needed gmin stepping until the flops powered up from their own supply ramp.

## Wien bridge, modulator and bandgap

Eight failures were met and fixed while sizing these blocks: the modulator's flop sampling on the edge that moved its input; the bandgap amplifier's offset; a bandgap start-up node that could rest at zero; cascodes that left too little headroom; an npn cascode on which the operating point did not converge; leakage of the bandgap when off; wrong mirror ratios; and the bridge's balance away from its drive frequency. The fixes are in the current circuits, whose comments give the reason for each size.

## Vernier TDC

**First design too large and off zero.** The first converter had 2260 transistors (dual-rail lines and an output register per bit), a zero point about 6 codes off, and its bench at the slow corner did not finish within 20 minutes, so CI had no ``tdc_step`` figure. It was replaced.

**Two inverters a stage too slow.** Non-inverting stages of two inverters took about 65 ps a stage at tt, 4.2 ns for 64 stages, too long for the slow corner within a 6.67 ns cycle. The lines are now single inverters (about 39 ps a stage at tt), with rising-edge samplers at even stages and falling-edge samplers at odd stages.

**Time-out fired on every conversion.** The time-out stop (the start edge delayed about 1.5 ns) gave a second stop pulse after every conversion, which clocked the samplers again and wiped the word. The time-out now fires only when the start pulse lasts longer than the delay.

**Sampler set-up time.** The samplers need the start edge about 47 ps before the stop edge. The stop path has two more inverters than the start path to make up for it, and the falling-edge sampler's input NMOS is widened to 0.38 um so both sampler kinds have the same set-up time.

**First and second edge from a NAND and a NOR compressed small widths.** Gates that pick the first and the second of up and down respond to both inputs when they switch within about 20 ps, and the bench at the slow corner showed a 21.6 ps bin near zero. The edges are now steered by the sign latch, through delays that let it decide first.

**Sign sampled after the detector's reset.** Once the steering delays were in, the sign sampler's clock from the stop line came after the detector had reset the latch. The sampler is now clocked from both inputs being high.

**First bin under 1 ps.** The lines' first stages, driven by the front end's gates, were faster than the rest. Two lead stages now come before the first sampler.

**A conversion lost where the sign latch could not decide.** In mismatch sample 2 at slow the bench's first conversion reached the sign latch with the two edges within about 0.3 ps of each other. The NAND latch sat near mid-supply for about 450 ps, because near mid-supply at slow its regeneration time constant is over 100 ps, and it resolved only when the detector reset. Neither delayed edge was steered, so the stop line never started and done did not rise. The bench counted done edges from the start of the run, so every later conversion read the done of the one after it: the conversion at 33 ps read the 700 ps conversion's saturated word, and the 700 ps conversion found no done. The stop pulse, the first suspect, was 540 ps wide and not at fault. A fallback stop edge now follows both delayed inputs through a NAND and five inverters, after the steered stop edge, so a conversion the latch cannot decide still gives done and a zero word. The bench looks for done only within each conversion's own 5 ns, so a missing done fails the run, and it starts with a conversion whose two edges come together.

**Widest bin over 15 ps under mismatch.** The single-inverter lines had rising and falling stage steps of about 8.7 and 10 ps at slow, and the start line's 0.5 um NMOS (15 mV of Vt spread) gave the falling bins a spread of about 2.1 ps. A bin is the start inverter's delay for one edge less the stop inverter's for the other, so the steps are equal when the rising delays of the two lines add up to their falling delays. The start line now takes its extra delay from a 0.155 um channel, with 1.8/4.4 um devices, against a 2.4/3.9 um stop line at 0.13 um, and the start PMOS width equalises the steps. The spread of a bin fell to about 1.0 ps, the nominal step at slow is 8.0 ps, and the stop path's middle inverter (0.2 um channel) puts the first boundary back at about half a step.

**No operating point at zero supply.** The samplers hold their decisions on dynamic nodes, so in the chip deck, where the logic's neighbours power up from their own ramp, the operating point failed with the converter on that ramp. The converter now runs from vdd from the start.

**The bin around zero was never converted.** The bench swept positive widths from 1 ps, so neither edge of the bin where the sign latch and the lines' first stages meet entered `step_ps`, and most bins were predicted from the taps. The bench now converts from −40 to +170 ps in a first pass 6 ps apart and splits each bracket that holds a boundary of words −2 to +15 in a second pass, to 2 ps at the zero bin's edges and 3 ps elsewhere. At slow under mismatch the widest bin reads 12.1 to 33.3 ps over the ten samples, and the zero bin 1.9 to 33.3 ps (`tdc` bench of the `.ci/run` of commit 42e1138, attempt 2 below). A first pass to +140 ps left one sample without a figure on the converter's branch, because its word +15 began beyond it.

**Zero bin under mismatch, attempt 1.** The sign path's delay chains, the steering AOIs, the start and stop NOR3s and the trim inverter were enlarged two to three times, the trim set to the old nominal offset. Sweeps through zero at slow 2 ps apart, on mismatch samples 2, 5 and 8: at least 15 ps, about 2 ps and about 17 ps, against about 19 ps, 2 ps and over 18 ps before. Sample 8 also read +1 at −0.3 ps, because the larger latch decided late and both edges were launched together.

**Zero bin under mismatch, attempt 2.** As attempt 1, with the input inverters and the latch back to their size so the detector's edges stay fast, and the trim's channel at 0.33 µm. Samples 2 and 8 at slow: at least 16.7 ps and 17.6 ps, with no missing code. In sample 8 the up path to the steering is 9.2 ps slower than the down path against 1.1 ps nominal, the start drivers add 2.2 ps, and sampler 0 is within about 1 ps of nominal. This front end is the one kept. At tt, nominal, its zero bin is about 20 ps against about 14 ps before, which the loop no longer locks in.

**Zero bin under mismatch, attempt 3.** Chains of 3/4.8 µm after a 1.5/2.4 µm first stage and the trim's channel at 0.315 µm made it worse: samples 2 and 8 read at least 20.6 and 22.6 ps. The sign path ahead of the steering is about 490 ps long at slow, and its up and down halves differ by up to 8 ps under mismatch whatever the device size. The row needs a shorter sign path or lines made one-sided with the reference delayed by half the range, and `tdc_step` stands on `signoff/pending`.

**A sampler's stack node kicked above the rail.** At fast the rising-edge sampler's node n2 reaches Vds 1.573 V, and the falling-edge sampler's x node 1.552 V, against the card's 1.6 V (a five-conversion deck, nominal). A keeper on x broke the falling-edge samplers (±300 ps read 27 to 32 codes against 63), the clocked device moved next to y kicked y to 1.637 V, and a 1.6 µm XMP2 brought x to 1.504 V but moved the samplers' set-up time so far that the zero bin at slow read 0 from −13.6 to +16 ps. All three were dropped. The fallback NAND's stack node (1.546 V, now 1.458 V with a gate capacitor) and the sign clock NOR's (1.560 V, now 1.527 V with a narrower outer PMOS) were mended. The samplers stay 0.027 V inside the limit at fast, under the 0.1 V that the plan asks, and stand on `signoff/pending`.

## Closed-loop bench

**The ten-cycle check read a word that is always zero.** The first words after reset are zero while the logic's capture pipeline fills, so the check of the correction's sign on the first word would have failed a correct run. The check now takes every word after the pipeline has filled, and requires each to show the late clock and the fine code to rise.

**Runs one after another did not fit CI.** Run in sequence, the DCO fit, the settling run, the chip runs and the FLL runs took well over the bench's time limit at tt. The settling and FLL runs need only the fitted table, so they now run beside the chip runs, each ngspice run on one thread, and the bench records each run's own CPU time.

**A register preset taken at time zero only.** The transistor runs preset the register block from the wrapper's input vector with a force, as if the host had written it with enable low. In the library built with ``--timing`` for the settling run, the force took the vector's value at time zero, before ngspice drove it, so the logic stayed in Acquire and the settling run never moved its codes. The force is now repeated on every change of the vector.

**Logic power counted the register preset.** The power replay writes the preset fields over SPI at the power-on reset, at 1 ps a clock edge, and its VCD covered those writes, so the register file's flops appeared to run at several gigahertz and the logic read 71 mW in a 74 ns run. The replay now dumps activity from the end of the preset, and the same run reads 12.3 mW.

**The model was compared on a step that the run did not make.** The settling run aims its clock edge 100 ps behind the reference, but the clock leaves the behavioural divider through a bridge with a 50 ps edge and a kit buffer, while the reference comes through a 50 Ω source and its own buffer. The two paths do not delay their edges equally, so the PFD saw a step of 135 ps at tt, 154 ps at slow and 120 ps at fast (first phase errors of the settling runs in the `.ci/run` of the previous landing). The model was still given 100 ps, and the agreement read 16.8, 25.6 and 10.6 %. Given the step that the run's PFD saw, the model on the same corners' fits differs by 4.3 % of the step at tt and 5.0 % at slow (hand runs of `model.phase_step` on the fits of that `.ci/run`). The bench now gives the model the run's first phase error as its step, and the settling deck fires the clock 35 ps earlier, so that the step comes nearer to 100 ps and the run settles sooner.

**A coarser time step for the converter bench.** To shorten CI, the `tdc` deck was run with a 50 ps maximum time step in place of 10 ps (mismatch sample 1 at slow, 336 s of CPU against about 900 s in CI). The pulse widths at the detector's outputs for the first four conversions of the sweep then read 3.6, 4.0, 8.9 and 12.4 ps, where the 10 ps step reads 5.1, 5.9, 8.0 and 9.9 ps, and the counts no longer rose with the width, so the 10 ps step stays.

**The ten-cycle run saw a step of 8 to 50 ps, not 100 ps.** The run fired the reference source 100 ps before the first clk_div edge of the nearest free-running run. The reference's own source, poly and kit buffer delay its edge at the detector by 82.8 ps at tt (106.4 ps at slow, 67.8 ps at fast), and the nearest run's clk_div edge lay up to 10 ps from the edge at the preset code, so the detector saw 20.9 ps at tt. The bench now times the reference path in a short run with the chip deck's loads on it, takes the clk_div edge at the preset code on the line through the two free-running runs, and fires the source that much earlier. It prints the step that the run's own ref and clk_div edges show (`ten_cycle_step_ps`): 99.85, 99.98 and 100.11 ps at tt, slow and fast, with first words of +19, +16 and +23 codes (ten-cycle runs of a driver outside signoff, on the schematic).

## Loop logic, second pass

**First P step after Holdover left the offset out.** The P path's carry-save stage is a cycle ahead of the word register, so the first step after the restart missed the held phase offset. Pull-in now starts four cycles after the restart, once the offset is captured, with the offset row formed a cycle ahead.

**TDC dither subtracted with the wrong sign.** A raised code brings the clock early, which lowers the word, so the subtraction's first sign doubled the dither. The sign is corrected in both paths.

**Setup failed at slow after the new paths.** The decimator taps, the negated P rows, the offset multiply, the integral path and the FLL gain select gave −0.24 to −0.52 ns of slack at slow with the 5 % derate. They are now registered, and the integral step lands one cycle later, at n+6; the P path stays at n+3.

**The register file never reset under d_cosim.** The transistor runs give `sclk` no edge and start with `resetb` low, so Verilator never ran the register file's asynchronous reset, and every field that the wrapper does not preset read 0, the Holdover FLL gain among them. The wrapper's build now passes `--x-initial-edge`, so the reset values hold in the transistor runs.

**A saturated word carried the lock offset.** With Lock moved to word +10, the filter first subtracted the offset from every word, so a saturated word reached both paths as +54 codes one way and −74 the other. Pull-in after a saturated restart then slewed 0.369 fine codes a cycle one way and 0.506 the other, sat 684 cycles in negative saturation against 273, and its integral rang without settling: with the hand parameters 2 of the 11 `phase_lock` cases locked (model runs of single cases). A saturated word gives only the sign of an error beyond the range, so it now enters both paths as ±64 codes without the offset, and all eleven lock in 12.4 to 15.2 µs from Pull-in, as before the offset (12.5 to 15.5 µs).

## Loop model

**The PFD keeps a pulse open through the divider restart.** When ``align`` rises while the reference lags clk_div by more than half a cycle, the detector still holds ``down`` as the divider stops. The restarting reference edge closes that pulse, and the first restarted clk_div edge opens a new one that only the next reference edge closes, so every word reads saturated and early. In the model about half of the reference phases at Pull-in and of the relocks after a holdover never locked. The PFD now takes ``align`` as a clear input: an a21oi gate in place of the reset NAND holds both flops reset while ``align`` is high, which covers the whole hold and restart. The pfd bench's clear run shows the open pulse falling 382 ps (fast) to 503 ps (tt) after the clear rises and neither output above 0.5 mV while it is held, and the reset pulse stays at 316 ps at fast. In the model every Pull-in phase now locks at every corner, and at tt every relock after a holdover too, the slowest case in 7.41 µs (model bench of the `.ci/run` of this landing, after the restart fix below).

**Gain calibration trimmed the loop twice.** The trimmed gains were the written gains divided by the measured gain over a fixed nominal of 0.02 TDC codes per fine code, so gains that the host had already set for the part were reduced again, by 1.44 at tt and 1.78 at fast, and the bandwidth fell to 0.75 and 0.54 MHz. The reading was also 6 % high on the hand part, because the 32-cycle square dither locked a swing of 8 TDC codes to the converter's codes and the rounding at its turns never averaged. The calibration now sets the gains from the measured gain alone, dithers with halves of pseudo-random length (32 to 63 cycles), and reads within 0.5 % of the part's gain. The model bench of the `.ci/run` of this landing gives 1.006 MHz and 1.22 dB at tt, 0.889 MHz and 1.17 dB at slow, and 0.975 MHz and 0.72 dB at fast.

**Divider restart in the model ignored the output's delay.** The model keeps the DCO output's summed code-update delay apart from the tank phase. The divider restart timed its wait and its first rise from the tank phase and then added the whole delay. With the tt fits that delay reaches 8.75 ns after 750 µs, so after a holdover clk_div restarted 2.11 ns behind the reference, outside the converter's range. Every word saturated, Pull-in never armed in time, and the restarts after 63 saturated words walked the code four banks, about 16,000 ppm. The hand parameters have no code-update delay, which is why they relocked. The restart now counts from the output's phase, and a pytest case checks it after 20,000 code updates.

**A re-centring case that could not re-centre.** The case of a loss one cycle after a bank re-centring started at bank 35, 30 °C above the trim, only 12 codes below the re-centring threshold. Its Pull-in overshot and re-centred before Lock, and the 60 °C ramp that followed could not reach the next threshold, so the case never ran. The four re-centring cases now start 20 °C above the trim and each re-centres near 70 °C in Lock.

**Re-centring cases outside the part's range.** Starting 20 °C above the trim and ramping at 0.2 °C/µs, the re-centring cases moved the bank only at 195 °C at slow, and at fast a 60 °C ramp moved the fine code about 20 codes at −8.2 ppm/°C, short of the threshold, so those cases could not run. Each case now takes its start from the corner's fits. The ramp runs from the trim towards the middle of −40 to 125 °C, and the bank is the one in which the fine code lies 32 codes short of the threshold at a start temperature and reaches it, both inside the range. The stored setpoint is the one trimmed at that start. A start 16 codes short re-centred during Lock at tt, before the ramp, so the start is 32 codes short. The banks now move near 70 °C at tt, 73 °C at slow and 120 °C at fast (hand runs of the four cases on the fits of each corner's model bench).

**Setpoint stale after a fast ramp.** The ramp ran for about 250 µs after the setpoint was learned, and the bridge drifts −83 ppm/°C at slow, so the held frequency after the loss was about 2400 ppm off. A returning reference then never qualified inside the holdover band of 4 counts in 4096 (about 977 ppm), and the relocks never came. The cases now hold the temperature 2 codes short of the threshold for two whole learning averages (901 µs) before the last 2 codes of ramp.

**Pull-in never pulled in a large frequency error.** With the stored setpoint trimmed at −40 °C and the part at +10 °C at fast, the bridge's +49 ppm/°C drift put the Acquire FLL 2460 ppm off, and the reference qualified 2606 ppm off. In Pull-in the phase crossed the converter's range in about 35 words, in which the integral path saw a nearly symmetric phase ramp. The first saturated word then froze the filter, and after 63 saturated words Pull-in restarted from the same code, so the integral code settled near 311 against about 225 for lock, and the case never locked. After a restart for a reference out of range, the sequencer now leaves the freeze unarmed, so saturated words drive the filter towards the reference frequency. On the fits of the previous `.ci/run` the case now locks in 9.3 µs at fast, and the −40 to 125 °C ramp at slow relocks in 12.0 µs against 63.1 µs (model, hand runs).

**The TDC dither modulates the output by ±450 ppm.** The dither shifts the clock by half a TDC step every other cycle through the fine code, about ±17 codes at 75 MHz. The model's cases ran with it on, so every Lock cycle inside a holdover window swung by about ±450 ppm and the holdover figures carried it. The dither resets to off and the jitter estimate runs without it, so the model's cases now run with it off too; its own sidebands, about ±1.5 ps of phase at 75 MHz by hand estimate, are not judged yet. The dither now moves the reference into the PFD instead (a `reference_dither` cell in four levels), so the DCO never sees it, and the old one is removed.

**A bank re-centring in Lock moves the output.** Because the bank step in codes comes from the calibration, a re-centring from bank 35 to 36 moved the fine code by 79 codes for a 137-code step, about +1470 ppm, and a loss soon after it starts the holdover that far off.

## Block fits

**Codes ignored in a hand deck.** A ``.param bank=... fine=...`` placed before ``.include dco_fixture.spice`` is overridden by the fixture's own parameters, so a first hand run ran at bank 0. The codes are now set after the include or with ``alterparam``.

**A stop time on the step grid.** A run whose stop time lay on its 2 ps step grid ended with "Timestep too small" at tt; the stop is now 6.401 ns. At fast, the fine-code carry stopped the step control at a 4 ps step; the update runs use 2 ps.

**Start-up run stopped on a too-small step.** The start-up fit seeds the still tank with the coil's thermal noise, first sampled every 25 or 50 ps with the step free up to that time. As the tank grew, the step fell to about 1e-23 s in a divider follower, the DCO tail or the bandgap's sink, at tt and fast, with and without KLU, and a run that ended exactly on a noise sample also stopped. The run now keeps the DCO fits' 4 ps maximum step, stops 1 ps off the nanosecond grid, and runs once more with another noise seed if the step still fails.

**A start-up seed that did not repeat.** The start-up run first seeded the tank with a trnoise source, which ngspice does not repeat from run to run even with a fixed seed. The fitted start at fast moved from 62.30 ns to 62.35 ns between a `signoff sim` run and the `.ci/run` of commit 7fe9818, and that 50 ps shift of every event in the model's cases moved the worst holdover at fast from 972 ppm to 1121 ppm, at tt from 1034 ppm to 929 ppm, and the bandwidth at fast from 0.977 to 1.011 MHz. The seed is now a trrandom source, which repeats. The holdover figure's swing under so small a shift also says that its worst case is not yet found by the cases' fixed phases.

**Fine-code carry disturbs the tank.** The carry from 255 to 256 shifts the output by 1.1 to 1.7 ps against 21 to 49 fs for a one-bit update, because the nine bits switch unequal varactor loads from equal drivers. The model applies the carry's step on each carry; sizing each bit's driver to its load is not done yet.

**The converter fit took more CPU than the model bench's share.** The boundary search of words −3 to +15, refined in three passes to 2 ps (1 ps for the zero bin's edges), took 963 s of CPU at slow and 717 s at tt, and the model bench at tt rose from 9.5 to 21.7 CPU-minutes; the loop bench's agreement fits and the model-row fault run the same search. The table now holds words −3 to +5, the bins that Lock uses while it sits at zero, and the outer boundaries are refined to 3 ps in two passes. Run alone at each corner beside the other two, the search took 404 s of CPU at tt, 552 s at slow and 314 s at fast. When Lock moves off zero the table must grow with it.

**The true converter doubles the jitter estimate.** With the model's converter taken from the fitted boundaries, the jitter estimate at tt rose from 1.709 ps to 3.90 ps, nearly all of it the limit cycle in the 13.7 ps bin around zero where the loop locks (model bench at tt on the converter fit's branch). This is the finding that Lock must sit in ordinary vernier bins with a dither at the converter's input. Lock now sits at word +10 with the reference dither on, and the estimate at tt is 1.118 ps, 1.083 ps of it the locked pattern (model bench of the `.ci/run` of commit 42e1138).

## Closed loop at fast

**Presets off at fast.** In the `.ci/run` of the previous landing the fit on the `dco` fixture put bank 20 near fine 302 at fast, but the chip deck's two free-running runs (fine 270 and 334) both ran below 4.8 GHz, and their line put the preset at fine 418, 84 codes beyond them. The ten-cycle run then started about 3000 ppm fast and its sign check failed, so `lock_corners` read 0 at fast. The operating point of the whole chip deck at fast and −40 °C needs source stepping, which leaves the bandgap in its off state: its junction node starts at 0.40 V against 0.78 V, and the start-up circuit takes about 20 ns to kick the core on and the vcc mirror another 40 ns to settle. The 10 ns free-running runs therefore measured a tank on a bias still rising. A `.nodeset` on the core did not move the operating point. The chip deck now starts the bandgap's inner nodes at the levels of a 1 µs run of the bandgap alone at the same corner, as a part enabled long before, and the preset step measures once more at a preset that lies more than 16 codes outside its two runs.

**Two free runs raced for one link.** Each deck of the chip replaced the bench folder's link to the logic's library before writing itself. The two free-running runs write their decks at the same moment, and in a `signoff sim signoff/avert.toml loop --corner tt` of this landing both found no link, both made it, and the second stopped on `FileExistsError`; the bench then waited for the settling run (2625 s of CPU) before it failed. The race had been there since the free runs went side by side and had not struck before. The link is now made under a lock, and `tests/test_loop_decks.py` makes it from four threads at once (without the lock three of the four threads failed).

**CML divider over its card limit while the bias starts.** The same ten-cycle run took the CML divider transistor `xdivider.xqs5` to Vce 1.709 V, a margin of −0.109 V. The peak came at 1.7 ns, while the bias was still starting: with `ibias_div` at 1.0 V instead of 1.37 V the clock pair's tail node sits at 0.14 V and the slave's tail switch takes almost all of vcc less one Vbe. After 30 ns the peak Vce is 1.50 V. With the bias started, the ten-cycle run no longer begins in that state. The divider's stress while the bias is off or starting is not checked by any bench and stands on `signoff/pending`.

## Divider restart in the model

**The first clk_div rise after a restart comes about 1 ns ahead of the next reference edge.** The model used to place the first rise at the restarting reference edge plus the wait for a 2.4 GHz edge, with no delay fitted, so every relock started within one 2.4 GHz period. The model bench now fits the restart with decks of its own on the divider bench's hook-up (`fit_restart`, four restarts across a 2.4 GHz period, align from a kit flop on the logic's clock root; `fit_release`, the PFD's release after align falls). At tt the fixed delay is 5.547 ns (the four delays 5.60 to 5.91 ns) and the release 528 ps; at slow 5.709 ns (5.76 to 6.07 ns, as the divider bench's 5.76 to 6.15 ns) and 766 ps (model bench runs on the restart fit's branch). Each restarted rise therefore comes 0.6 to 1.1 ns before its reference edge. The PFD, released before the fourth reference edge after the restart, pairs that edge with the next rise, so the first word after every restart reads clk_div about 5.6 ns late and saturates. Pull-in then pulls the phase the long way round: at tt every relock and acquisition takes 11 to 17 µs, a reference returning within 200 ppm moves the output 6326 ppm, and a relock steps the period by up to 0.76 % (model bench at tt of this landing). The fix belongs in the divider and the sequencer: the first rise must land within one 2.4 GHz period after a reference edge, and a first word out of range must be answered by a second restart one cycle shorter or longer. Until then `holdover`, `holdover_step`, `phase_lock` and the project's relock rows stand on `signoff/pending` with these figures.

**The model restarted up to four times per entry.** The model armed the divider's hold at every falling clk_div edge while align was high, so one entry to Pull-in restarted the divider up to four times, and only the first restart took a case's set offset. The −417, 0 and +417 ps dropout cases therefore all reached the PFD with the same error. The hold is now armed once per align, as the divider's `seen` flop does, and a pytest case covers it.

**Eight reference phases were one.** The stored-codes acquisition cases stepped the reference phase by an eighth of a reference period, 833 ps, which is exactly two 2.4 GHz periods, so all eight restarts met the same 2.4 GHz phase. The phase now steps by an eighth of a reference period plus an eighth of a 2.4 GHz period.

**The re-centring cases could not start.** With the true restart, the first Pull-in's slew moved the bank before the temperature ramp began, and the four re-centring cases stopped with "the bank re-centred before the ramp", which left the holdover rows without a figure. These chains now start in Lock on their codes, with the reference on the divider's first rise, as the transistor runs start. Their relocks after the loss still go through the restart.

## Planted faults

**The gain calibration hides a slip in the fine gain.** A fine bank drawn with the wrong unit count moves the fine gain, but within a quarter to four times its nominal the calibration trims the loop back to about 1 MHz, and beyond that it raises `cal_error` and the host's gains, taken from the corner's fitted gain, give about 1 MHz again. A fault meant to move the bandwidth through the fine gain alone therefore leaves the row met. Fine bit 8 drawn with 512 units a side (`tests/faults/fine_msb_units.patch`) moves the loop through the code update instead: the fitted disturbance of one update grows from 0.13 ps to −4.1 ps at tt and −5.1 ps at fast. On patched copies of an earlier commit, before the start-up fit and the re-centring cases taken from the fits, the model's bandwidth fell to 0.547 MHz at fast and stayed met at tt (0.854 MHz) and slow (1.218 MHz). On a patched copy of this landing (model bench at fast) it is 0.736 MHz at fast, under the 0.75 MHz limit by 2 %, and at slow 1.136 MHz, met; the run at fast gave a holdover period step of 2.49 % in every loss, 11 of its 25 losses did not relock, and the re-centring cases could not run, so the holdover rows have no figure. The fault was entered (`fails = "spec:bandwidth"`) for the `.ci/run` of commit 4094dc1 and caught there: at tt the model's phase-step response was not that of a stable loop, so the row had no figure, and at fast it read 0.736 MHz; but signoff ran its model bench at every corner after every bench, tt and slow at once and fast only when tt had ended, and the faults took 26 minutes of a 121.7-minute run. It is left out until the model bench is shorter. A weighting error that lowers the frequency past about 64 codes, such as bit 7 drawn at bit 8's count, stops the update fit instead of moving a row.

**A faulty part made the model bench run long.** On the same patched copy the holdover and dropout chains failed to relock six and five times, and each failure learned the setpoint again before the next event, so their sessions simulated 8.1 and 7.4 ms instead of about 4 ms and the bench took 15.2 minutes at fast against about 11. A chain now stops at the third failure (two restarts), lists the events left as not run, and leaves its rows without a figure. No clean run of this or the previous landing restarted a chain. With the stop the patched copy's bench took 10.7 minutes at fast and read the same bandwidth, 0.736 MHz.

**One slip in the PFD's reset path keeps the reset pulse long.** The reset pulse is at least the flops' reset-to-output delay. With the reset buffer left out the pulse is 301.5 ps at fast, and with the divider's input in place of `down` at the reset gate it is 132.3 ps, both above the 100 ps that the `pfd_reset` row asks (pfd bench at fast on patched copies), so neither serves as a planted fault. Swapping the widths of the TSPC divider's clock driver stops the division at slow, and the `divider` bench's measures then fail, which voids the run rather than missing a row.

**A crossed PFD voided its own bench.** With the two flops' clocks crossed (`tests/faults/pfd_clocks_crossed.patch`, the up flop on the divided clock and the down flop on the reference) the detector answers every offset with the opposite sign: up minus down is −0.996 of the offset, and the bench reads a dead zone of 500 ps, the widest offset of its sweep (pfd bench at fast on a patched copy). The first run of that copy lost every figure instead, because the bench's clear run measured the fall of an up pulse that a crossed detector never opens, and a failed measure that later lines use voids the run. The clear run's two measures are now allowed to find nothing (`may_fail`), and the figures built on them are then left out with a line that says so. The plan asks the PFD for no dead zone; the `pfd_dead_zone` row now holds the bench's figure to 0 ps at fast, and the fault is entered against it.

**A row without a figure voided the faulty part's bandwidth.** To print a lock row that never locked, the model bench was made to exit with 1 whenever any row had no figure. On the `fine_msb_units` copy the holdover chains fail to relock at tt and fast, so their rows have no figure, the bench exited with 1 there, and signoff took no value from it at all: the fault was not caught in the `.ci/run` of commit 42e1138, although the copy's bandwidth read 0.851, 0.764 and 0.505 MHz at tt, slow and fast. A row without a figure is now left to signoff alone, which fails that row and still judges the rest, and the bench exits with 1 only when a simulation fails.

## Sign-off time

**A longer step for the converter moved its bins.** To bring the `tdc` bench nearer its share of the CPU budget, its runs were tried with a 20 ps maximum step in place of 10 ps (`signoff sim signoff/avert.toml tdc --corner slow --samples 2`, default seed, both steps side by side on commit 3a9fd20). A sample took 359 and 374 s of elapsed time against 584 and 616 s, but the figures moved by 1 to 2 ps: `step_ps` from 14.88 and 13.41 ps to 13.60 and 12.58 ps, and `zero_bin_ps` from 1.94 and 9.82 ps to 4.22 and 11.88 ps. The arbiters' decisions depend on the step at that resolution, so the bench keeps 10 ps and stays over its share (`ci_time` on `signoff/pending`). That the figures move at all with the step also says that 10 ps is not shown to be converged; a run at 5 ps has not been made.

**The model's cases in Verilator gave another trimmed loop.** The plan names a faster simulator path for the model's cases. Run in Verilator 5.046 under cocotb, with the wrapper's bit counter in one process, a session of two cases at slow took 66 s against 115 s in Icarus. Every holdover and relock case of the model bench at slow gave the same figures in both, and three acquisitions locked up to 1.8 µs later or 0.6 µs sooner. The trimmed loop did not: from the same fits, `bandwidth_mhz` read 0.935 MHz in Verilator against 1.003 MHz in Icarus at slow (model bench at slow, both on the converter fit's four decks), and at fast the `bandwidth_step` case alone, on the fits of one model bench run at fast, gave 0.763 MHz against 1.118 MHz, with α 0.0272 against 0.0361 and β 0.96e-4 against 1.79e-4 (case run by hand in each simulator). The two simulators fire cocotb's value-change callbacks at different points of a time step, so a free-running stretch of the bench (`model/bench.py`) credits a new code to a cycle one earlier or later, and the loops part from the first free run on. That this moves the trimmed gains by a quarter to a half says that the gain calibration's result is decided by where a few words fall, as the logic bench's fitted β is (`gain_trim` and `logic_bench` on `signoff/pending`). Verilator was not adopted, because at fast it leaves `bandwidth` 2 % above its 0.75 MHz minimum; the cases stay in Icarus. The credit of a code change to its cycle should not depend on the simulator either, and is not fixed yet.

**More threads for the model's fits starved the sign-off.** Alone at slow, the model bench of commit 3a9fd20 took 16.2 minutes of wall time, 13.5 of them block fits whose longest chain is the converter's search (a pass of 36 conversions in two decks took 360 s, then 158 and 118 s). With the fits on three workers and each pass in up to four decks, one for every six conversions, the bench took 11.7 minutes alone at slow and 14.1 at fast (`signoff sim` of the model bench on commit fb22e33), with the converter's boundaries within 0.06 ps of the two-deck run and `bandwidth` 1.003 MHz at slow and 1.118 MHz at fast. The aim was the model-row fault, which runs the model bench at every corner after the other benches, with cores to spare. In the `.ci/run` of that commit the loop bench's agreement fits, which share the code, and the model bench at three corners ran up to 40 threads on 8 cores beside the first two converter samples (load average 22 to 28 for the first 45 minutes). Each settling run had 27 minutes of CPU after 61 minutes, and the three model benches and the first two `tdc` samples ran past the 45 minutes that their benches allow, so the run was stopped 71 minutes in, before any fault ran. The change was taken back: in the sign-off the benches share the cores, and a bench that takes more of them slows the others as much as itself.

**The model and converter runs passed their time limits.** The `.ci/run` of commit b88c212, whose code is that of commit 3a9fd20, which had passed its landing's CI in 80.8 minutes, ran with a load average of 20 to 23 on this machine's 8 cores for its first 45 minutes, so each run had about 38 % of a core. The model bench at fast ended 44 minutes after it started, and the model benches at tt and slow and the first two `tdc` samples were stopped at the 45 minutes that their benches allowed, with 31 and 35 CPU-minutes of the model benches and 17 of each sample done. A run that is stopped gives no figure, and the rows it feeds then fail. Both benches now allow 75 minutes a run, which changes no figure; the loop bench already allowed 100.

**Sharing the fits left the sign-off at 110 minutes.** The loop bench's agreement fits repeated the model bench's fits at each corner, and the model-row fault repeated them all in its copy. Finished ngspice runs are now stored under a key over all that they read (`benches/run_cache.py`), and a run of the same deck on the same cells takes the stored log and files. In the `.ci/run` of commit d1f10b7 every fit was made once a corner, the fault's copy simulated only the runs that hold `dco_core`, the figures were those of the `.ci/run` of commit 42e1138 to the last digit, and all three faults were caught, but the run took 109.9 minutes and 753.9 CPU-minutes. The cause is the converter: its ten samples, the settling runs and the boundary searches are half of the CPU, a conversion costs about 430 time points at slow whatever its slot, and a sample about 18 CPU-minutes alone (`doc/cpu_time.rst`). The fix, a converter that costs fewer points a conversion or benches that ask for fewer conversions, is not made; `ci_time` stays on `signoff/pending`.
