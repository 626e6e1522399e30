# Design failures

Each entry is a failure met while building the first closed loop, with its cause and the fix now in the design. Figures are from the schematic.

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

**Widest bin over 15 ps under mismatch (open).** With the fixed-seed mismatch samples of the ``tdc`` bench at slow, the widest bin reaches 14.2 to 16.0 ps against 15 ps. The rising and falling stages of the single-inverter lines differ (about 8.7 and 10 ps nominal at slow), so the widest nominal bin is already 11.0 ps before mismatch. Not fixed yet: equal rising and falling steps and wider line devices are the next step; the row stands on ``signoff/pending``.

**A conversion stuck under mismatch (open).** In one of the ten mismatch samples at slow (sample 2 of the ``tdc`` bench in the first CI run of this design), the conversion at 33 ps gave a saturated word and ``done`` did not fall again, so the next conversion gave no ``done``. The cause is not found yet; a suspect is the stop pulse, which ends when the detector's reset clears the steering latch and is short at slow. It stands on ``signoff/pending``.

**No operating point at zero supply.** The samplers hold their decisions on dynamic nodes, so in the chip deck, where the logic's neighbours power up from their own ramp, the operating point failed with the converter on that ramp. The converter now runs from vdd from the start.

## Closed-loop bench

**The ten-cycle check read a word that is always zero.** The first words after reset are zero while the logic's capture pipeline fills, so the check of the correction's sign on the first word would have failed a correct run. The check now takes every word after the pipeline has filled, and requires each to show the late clock and the fine code to rise.

**Runs one after another did not fit CI.** Run in sequence, the DCO fit, the settling run, the chip runs and the FLL runs took well over the bench's time limit at tt. The settling and FLL runs need only the fitted table, so they now run beside the chip runs, each ngspice run on one thread, and the bench records each run's own CPU time.
