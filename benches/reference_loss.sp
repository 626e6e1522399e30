Reference loss at the converter
* The reference leads the divided clock by 100 ps for four cycles and then stops. The detector and
* converter are transistors, the logic runs under d_cosim, and the deck reads the converter's word
* in the cycle without a reference edge and the decoder's word two cycles later.

.include integration.spice
.option klu

* power
Vdd vdd 0 {vdd}

* reference: four edges, 100 ps ahead of the divided clock, then none
Vref ref_source 0 pwl(
+ 0 0
+ 1.9000n 0 1.9500n {vdd} 5.2333n {vdd} 5.2833n 0
+ 8.5667n 0 8.6167n {vdd} 11.9000n {vdd} 11.9500n 0
+ 15.2333n 0 15.2833n {vdd} 18.5667n {vdd} 18.6167n 0
+ 21.9000n 0 21.9500n {vdd} 25.2333n {vdd} 25.2833n 0)

* divided clock: 150 MHz, rising at 2 ns and every 6.667 ns after
Vdiv div_source 0 pulse(0 {vdd} 1.975n 50p 50p 3.2833n 6.6667n)

* both through 6 um of poly resistor and a kit buffer, as in the converter's own bench
Xref_series ref_source ref_series 0 rsil w=1u l=6u
Xdiv_series div_source div_series 0 rsil w=1u l=6u
Xref_drive ref ref_series vdd 0 sg13g2_buf_1
Xdiv_drive div div_series vdd 0 sg13g2_buf_1

* detector and converter
Xpfd ref div 0 up down vdd 0 pfd
Xdut up down
+ therm63 therm62 therm61 therm60 therm59 therm58 therm57 therm56
+ therm55 therm54 therm53 therm52 therm51 therm50 therm49 therm48
+ therm47 therm46 therm45 therm44 therm43 therm42 therm41 therm40
+ therm39 therm38 therm37 therm36 therm35 therm34 therm33 therm32
+ therm31 therm30 therm29 therm28 therm27 therm26 therm25 therm24
+ therm23 therm22 therm21 therm20 therm19 therm18 therm17 therm16
+ therm15 therm14 therm13 therm12 therm11 therm10 therm9 therm8
+ therm7 therm6 therm5 therm4 therm3 therm2 therm1 therm0
+ sign done vdd 0 vernier_tdc

* converter outputs: 20 um of wire to the logic, as in the closed-loop bench
Xwire_therm0 therm0 0 cparasitic c=5f
Xwire_therm1 therm1 0 cparasitic c=5f
Xwire_therm2 therm2 0 cparasitic c=5f
Xwire_therm3 therm3 0 cparasitic c=5f
Xwire_therm4 therm4 0 cparasitic c=5f
Xwire_therm5 therm5 0 cparasitic c=5f
Xwire_therm6 therm6 0 cparasitic c=5f
Xwire_therm7 therm7 0 cparasitic c=5f
Xwire_therm8 therm8 0 cparasitic c=5f
Xwire_therm9 therm9 0 cparasitic c=5f
Xwire_therm10 therm10 0 cparasitic c=5f
Xwire_therm11 therm11 0 cparasitic c=5f
Xwire_therm12 therm12 0 cparasitic c=5f
Xwire_therm13 therm13 0 cparasitic c=5f
Xwire_therm14 therm14 0 cparasitic c=5f
Xwire_therm15 therm15 0 cparasitic c=5f
Xwire_therm16 therm16 0 cparasitic c=5f
Xwire_therm17 therm17 0 cparasitic c=5f
Xwire_therm18 therm18 0 cparasitic c=5f
Xwire_therm19 therm19 0 cparasitic c=5f
Xwire_therm20 therm20 0 cparasitic c=5f
Xwire_therm21 therm21 0 cparasitic c=5f
Xwire_therm22 therm22 0 cparasitic c=5f
Xwire_therm23 therm23 0 cparasitic c=5f
Xwire_therm24 therm24 0 cparasitic c=5f
Xwire_therm25 therm25 0 cparasitic c=5f
Xwire_therm26 therm26 0 cparasitic c=5f
Xwire_therm27 therm27 0 cparasitic c=5f
Xwire_therm28 therm28 0 cparasitic c=5f
Xwire_therm29 therm29 0 cparasitic c=5f
Xwire_therm30 therm30 0 cparasitic c=5f
Xwire_therm31 therm31 0 cparasitic c=5f
Xwire_therm32 therm32 0 cparasitic c=5f
Xwire_therm33 therm33 0 cparasitic c=5f
Xwire_therm34 therm34 0 cparasitic c=5f
Xwire_therm35 therm35 0 cparasitic c=5f
Xwire_therm36 therm36 0 cparasitic c=5f
Xwire_therm37 therm37 0 cparasitic c=5f
Xwire_therm38 therm38 0 cparasitic c=5f
Xwire_therm39 therm39 0 cparasitic c=5f
Xwire_therm40 therm40 0 cparasitic c=5f
Xwire_therm41 therm41 0 cparasitic c=5f
Xwire_therm42 therm42 0 cparasitic c=5f
Xwire_therm43 therm43 0 cparasitic c=5f
Xwire_therm44 therm44 0 cparasitic c=5f
Xwire_therm45 therm45 0 cparasitic c=5f
Xwire_therm46 therm46 0 cparasitic c=5f
Xwire_therm47 therm47 0 cparasitic c=5f
Xwire_therm48 therm48 0 cparasitic c=5f
Xwire_therm49 therm49 0 cparasitic c=5f
Xwire_therm50 therm50 0 cparasitic c=5f
Xwire_therm51 therm51 0 cparasitic c=5f
Xwire_therm52 therm52 0 cparasitic c=5f
Xwire_therm53 therm53 0 cparasitic c=5f
Xwire_therm54 therm54 0 cparasitic c=5f
Xwire_therm55 therm55 0 cparasitic c=5f
Xwire_therm56 therm56 0 cparasitic c=5f
Xwire_therm57 therm57 0 cparasitic c=5f
Xwire_therm58 therm58 0 cparasitic c=5f
Xwire_therm59 therm59 0 cparasitic c=5f
Xwire_therm60 therm60 0 cparasitic c=5f
Xwire_therm61 therm61 0 cparasitic c=5f
Xwire_therm62 therm62 0 cparasitic c=5f
Xwire_therm63 therm63 0 cparasitic c=5f
Xwire_sign sign 0 cparasitic c=5f
Xwire_done done 0 cparasitic c=5f

* power-on reset
Vreset reset_source 0 pwl(0 0 0.2n 0 0.25n {vdd})
XRreset reset_source resetb 0 rppd w=1u l=3.6u

* logic: the whole logic under d_cosim, the registers preset as in the closed-loop bench
.model to_logic adc_bridge(in_low={vdd / 2 - 0.01} in_high={vdd / 2 + 0.01} rise_delay=1e-12 fall_delay=1e-12)
.model from_logic dac_bridge(out_low=0 out_high={vdd} out_undef={vdd / 2} t_rise=50e-12 t_fall=50e-12 input_load=1e-15)
.model tie_high d_pullup(load=1e-15)
.model tie_low d_pulldown(load=1e-15)
Ahigh hi tie_high
Alow lo tie_low
Asample [div ref resetb sign done up down
+ therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9 therm10 therm11 therm12 therm13 therm14 therm15
+ therm16 therm17 therm18 therm19 therm20 therm21 therm22 therm23 therm24 therm25 therm26 therm27 therm28 therm29 therm30 therm31
+ therm32 therm33 therm34 therm35 therm36 therm37 therm38 therm39 therm40 therm41 therm42 therm43 therm44 therm45 therm46 therm47
+ therm48 therm49 therm50 therm51 therm52 therm53 therm54 therm55 therm56 therm57 therm58 therm59 therm60 therm61 therm62 therm63]
+ [d_clk_div d_ref d_resetb d_sign d_done d_up d_down
+ d_therm0 d_therm1 d_therm2 d_therm3 d_therm4 d_therm5 d_therm6 d_therm7 d_therm8 d_therm9 d_therm10 d_therm11 d_therm12 d_therm13 d_therm14 d_therm15
+ d_therm16 d_therm17 d_therm18 d_therm19 d_therm20 d_therm21 d_therm22 d_therm23 d_therm24 d_therm25 d_therm26 d_therm27 d_therm28 d_therm29 d_therm30 d_therm31
+ d_therm32 d_therm33 d_therm34 d_therm35 d_therm36 d_therm37 d_therm38 d_therm39 d_therm40 d_therm41 d_therm42 d_therm43 d_therm44 d_therm45 d_therm46 d_therm47
+ d_therm48 d_therm49 d_therm50 d_therm51 d_therm52 d_therm53 d_therm54 d_therm55 d_therm56 d_therm57 d_therm58 d_therm59 d_therm60 d_therm61 d_therm62 d_therm63]
+ to_logic

* input vector in the order of logic/cosim_ports.txt; enable, start_locked and the register
* fields are tied (stored bank 36, fine 290, the filter's default gains and limits)
Alogic [
+ d_clk_div d_ref d_resetb hi hi d_therm0 d_therm1 d_therm2 d_therm3 d_therm4 d_therm5 d_therm6 d_therm7 d_therm8 d_therm9 d_therm10
+ d_therm11 d_therm12 d_therm13 d_therm14 d_therm15 d_therm16 d_therm17 d_therm18 d_therm19 d_therm20 d_therm21 d_therm22 d_therm23 d_therm24 d_therm25 d_therm26
+ d_therm27 d_therm28 d_therm29 d_therm30 d_therm31 d_therm32 d_therm33 d_therm34 d_therm35 d_therm36 d_therm37 d_therm38 d_therm39 d_therm40 d_therm41 d_therm42
+ d_therm43 d_therm44 d_therm45 d_therm46 d_therm47 d_therm48 d_therm49 d_therm50 d_therm51 d_therm52 d_therm53 d_therm54 d_therm55 d_therm56 d_therm57 d_therm58
+ d_therm59 d_therm60 d_therm61 d_therm62 d_therm63 d_sign d_done d_up d_down lo lo hi lo lo hi lo
+ lo hi lo hi lo lo lo hi lo lo hi lo lo lo lo lo
+ lo lo lo lo lo lo lo lo lo lo lo lo hi lo hi hi
+ lo lo hi lo lo hi lo lo hi hi hi lo hi lo lo lo
+ lo hi hi lo hi lo hi hi hi hi lo hi lo lo lo lo
+ lo hi lo hi lo hi lo lo hi hi hi lo hi lo lo lo
+ lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo
+ lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo ]
+ [ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31
+ q32 q33 q34 q35 q36 q37 q38 q39 q40 q41 q42 q43 q44 q45 q46 q47
+ q48 q49 q50 q51 q52 q53 q54 q55 q56 q57 q58 q59 q60 q61 q62 q63 ]
+ avert_logic
.model avert_logic d_cosim simulation="$ROOT/build/logic/avert_cosim.so" delay=300e-12

* the decoder's word (outputs 25 to 32, two's complement) and its saturation flag (output 33)
Aword [q25 q26 q27 q28 q29 q30 q31 q32 q33] [word0 word1 word2 word3 word4 word5 word6 word7 saturated] from_logic

.control
set num_threads=1
tran 1p 50n 0 10p
let half = v(vdd)[0] / 2
let period = 1 / 150e6
let c = 0
let k = 0
let q = 0
let t = 0
let w = 0
let n = 0
let s = 0
let f = 0
let g = 0

* words of every cycle, read 1 ns after each rising edge of the divided clock
let n = 1
while n <= 7
  meas tran tclk when v(div)=$&half rise=$&n
  let t = tclk + 1e-9
  let w = 0
  let k = 0
  let s = 1
  while k < 8
    meas tran q find v(word$&k)  at=$&t
    if q > half
      let w = w + s
    end
    let s = s * 2
    let k = k + 1
  end
  if w > 127
    let w = w - 256
  end
  meas tran q find v(saturated) at=$&t
  let s = 0
  if q > half
    let s = 1
  end
  echo reference_loss: cycle $&n word $&w saturated $&s
  let n = n + 1
end

* the conversion of the cycle with no reference edge: the fifth rising edge of down. done must
* rise in the same cycle (a failed measure voids the run) with every bit set and sign 0.
meas tran tdown when v(down)=$&half rise=5
meas tran tdone when v(done)=$&half rise=5
let w = (tdone - tdown) * 1e9
echo loss_done_ns = $&w
if tdone > tdown + period
  echo reference_loss: done rose after the next cycle began
end
let t = tdone + 100e-12
let c = 0
let k = 0
while k < 64
  meas tran q find v(therm$&k) at=$&t
  if q > half
    let c = c + 1
  end
  let k = k + 1
end
echo loss_count = $&c
meas tran q find v(sign) at=$&t
let g = 0
if q > half
  let g = 1
end
echo loss_sign = $&g

* the decoder's word for that cycle, two rising edges of the divided clock after the conversion
let t = tdown + 2 * period + 1e-9
let w = 0
let k = 0
let s = 1
while k < 8
  meas tran q find v(word$&k) at=$&t
  if q > half
    let w = w + s
  end
  let s = s * 2
  let k = k + 1
end
if w > 127
  let w = w - 256
end
echo loss_word = $&w
meas tran q find v(saturated) at=$&t
let f = 0
if q > half
  let f = 1
end
echo loss_saturated = $&f
if c = 64 & g = 0 & w = -64 & f = 1
  echo reference_loss: done rose with a saturated word of negative sign, and the decoder gave -64
else
  echo reference_loss: the conversion without a reference edge did not give a saturated negative word
end
rusage all
.endc
.end
