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
