Vernier TDC bins
* A first conversion with the two edges together checks that done still comes where the sign
* latch cannot decide. Nineteen conversions then sweep the width of the up pulse from 1 ps to 37 ps
* in 2 ps steps, which places the boundaries near zero, where the converter's two input edges are
* closest; a last conversion of 700 ps runs both lines to the end and gives the arrival times at
* every stage, from which every other bin is predicted. The same lines measure both signs, but the
* steering front end takes a different path for each; only positive widths are swept here.
* Writes tdc_taps.txt (stage, start arrival, stop arrival) and tdc_bounds.txt (stage, measured
* boundary); benches/tdc_post.py prints step_ps, the widest bin.

.include integration.spice
.option klu

* power
Vdd vdd 0 {vdd}

* reference and divided clock: a rising edge every 4.3 ns, the divided clock later by the swept
* width, both through 6 um of poly resistor and a kit buffer, so the detector sees real edges.
* At slow, nominal, done rose 3.69 to 3.71 ns after up, the front end was idle 3.6 ns after the
* reference edge and the lines and samplers 5.03 to 5.06 ns after it, while the next conversion's
* edges reach the lines 1.06 ns after its own reference edge. The slot keeps one conversion in the
* lines at a time with 0.3 ns to spare. That covers the fallback stop edge of a conversion whose
* latch cannot decide, 0.2 ns behind a steered one, and mismatch: in sample 2 at slow the lines
* were idle 5.00 to 5.04 ns after the reference edge, with at least 0.33 ns to spare.
* The long conversion's taps are the first crossings of each node after it starts, so it waits
* 5.5 ns, until every node is idle.
Vref ref_source 0 pwl(
+ 0 0
+ 1.0000n 0 1.0500n {vdd} 3.5000n {vdd} 3.5500n 0
+ 5.3000n 0 5.3500n {vdd} 7.8000n {vdd} 7.8500n 0
+ 9.6000n 0 9.6500n {vdd} 12.1000n {vdd} 12.1500n 0
+ 13.9000n 0 13.9500n {vdd} 16.4000n {vdd} 16.4500n 0
+ 18.2000n 0 18.2500n {vdd} 20.7000n {vdd} 20.7500n 0
+ 22.5000n 0 22.5500n {vdd} 25.0000n {vdd} 25.0500n 0
+ 26.8000n 0 26.8500n {vdd} 29.3000n {vdd} 29.3500n 0
+ 31.1000n 0 31.1500n {vdd} 33.6000n {vdd} 33.6500n 0
+ 35.4000n 0 35.4500n {vdd} 37.9000n {vdd} 37.9500n 0
+ 39.7000n 0 39.7500n {vdd} 42.2000n {vdd} 42.2500n 0
+ 44.0000n 0 44.0500n {vdd} 46.5000n {vdd} 46.5500n 0
+ 48.3000n 0 48.3500n {vdd} 50.8000n {vdd} 50.8500n 0
+ 52.6000n 0 52.6500n {vdd} 55.1000n {vdd} 55.1500n 0
+ 56.9000n 0 56.9500n {vdd} 59.4000n {vdd} 59.4500n 0
+ 61.2000n 0 61.2500n {vdd} 63.7000n {vdd} 63.7500n 0
+ 65.5000n 0 65.5500n {vdd} 68.0000n {vdd} 68.0500n 0
+ 69.8000n 0 69.8500n {vdd} 72.3000n {vdd} 72.3500n 0
+ 74.1000n 0 74.1500n {vdd} 76.6000n {vdd} 76.6500n 0
+ 78.4000n 0 78.4500n {vdd} 80.9000n {vdd} 80.9500n 0
+ 82.7000n 0 82.7500n {vdd} 85.2000n {vdd} 85.2500n 0
+ 88.2000n 0 88.2500n {vdd} 90.7000n {vdd} 90.7500n 0)
Vdiv div_source 0 pwl(
+ 0 0
+ 1.0000n 0 1.0500n {vdd} 3.5000n {vdd} 3.5500n 0
+ 5.3010n 0 5.3510n {vdd} 7.8000n {vdd} 7.8500n 0
+ 9.6030n 0 9.6530n {vdd} 12.1000n {vdd} 12.1500n 0
+ 13.9050n 0 13.9550n {vdd} 16.4000n {vdd} 16.4500n 0
+ 18.2070n 0 18.2570n {vdd} 20.7000n {vdd} 20.7500n 0
+ 22.5090n 0 22.5590n {vdd} 25.0000n {vdd} 25.0500n 0
+ 26.8110n 0 26.8610n {vdd} 29.3000n {vdd} 29.3500n 0
+ 31.1130n 0 31.1630n {vdd} 33.6000n {vdd} 33.6500n 0
+ 35.4150n 0 35.4650n {vdd} 37.9000n {vdd} 37.9500n 0
+ 39.7170n 0 39.7670n {vdd} 42.2000n {vdd} 42.2500n 0
+ 44.0190n 0 44.0690n {vdd} 46.5000n {vdd} 46.5500n 0
+ 48.3210n 0 48.3710n {vdd} 50.8000n {vdd} 50.8500n 0
+ 52.6230n 0 52.6730n {vdd} 55.1000n {vdd} 55.1500n 0
+ 56.9250n 0 56.9750n {vdd} 59.4000n {vdd} 59.4500n 0
+ 61.2270n 0 61.2770n {vdd} 63.7000n {vdd} 63.7500n 0
+ 65.5290n 0 65.5790n {vdd} 68.0000n {vdd} 68.0500n 0
+ 69.8310n 0 69.8810n {vdd} 72.3000n {vdd} 72.3500n 0
+ 74.1330n 0 74.1830n {vdd} 76.6000n {vdd} 76.6500n 0
+ 78.4350n 0 78.4850n {vdd} 80.9000n {vdd} 80.9500n 0
+ 82.7370n 0 82.7870n {vdd} 85.2000n {vdd} 85.2500n 0
+ 88.9000n 0 88.9500n {vdd} 90.7000n {vdd} 90.7500n 0)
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

* logic inputs: a flip-flop D pin (1.55 fF in the kit's typical Liberty) and 20 um of wire
Xload0 therm0 0 cparasitic c=3.5f
Xload1 therm1 0 cparasitic c=3.5f
Xload2 therm2 0 cparasitic c=3.5f
Xload3 therm3 0 cparasitic c=3.5f
Xload4 therm4 0 cparasitic c=3.5f
Xload5 therm5 0 cparasitic c=3.5f
Xload6 therm6 0 cparasitic c=3.5f
Xload7 therm7 0 cparasitic c=3.5f
Xload8 therm8 0 cparasitic c=3.5f
Xload9 therm9 0 cparasitic c=3.5f
Xload10 therm10 0 cparasitic c=3.5f
Xload11 therm11 0 cparasitic c=3.5f
Xload12 therm12 0 cparasitic c=3.5f
Xload13 therm13 0 cparasitic c=3.5f
Xload14 therm14 0 cparasitic c=3.5f
Xload15 therm15 0 cparasitic c=3.5f
Xload16 therm16 0 cparasitic c=3.5f
Xload17 therm17 0 cparasitic c=3.5f
Xload18 therm18 0 cparasitic c=3.5f
Xload19 therm19 0 cparasitic c=3.5f
Xload20 therm20 0 cparasitic c=3.5f
Xload21 therm21 0 cparasitic c=3.5f
Xload22 therm22 0 cparasitic c=3.5f
Xload23 therm23 0 cparasitic c=3.5f
Xload24 therm24 0 cparasitic c=3.5f
Xload25 therm25 0 cparasitic c=3.5f
Xload26 therm26 0 cparasitic c=3.5f
Xload27 therm27 0 cparasitic c=3.5f
Xload28 therm28 0 cparasitic c=3.5f
Xload29 therm29 0 cparasitic c=3.5f
Xload30 therm30 0 cparasitic c=3.5f
Xload31 therm31 0 cparasitic c=3.5f
Xload32 therm32 0 cparasitic c=3.5f
Xload33 therm33 0 cparasitic c=3.5f
Xload34 therm34 0 cparasitic c=3.5f
Xload35 therm35 0 cparasitic c=3.5f
Xload36 therm36 0 cparasitic c=3.5f
Xload37 therm37 0 cparasitic c=3.5f
Xload38 therm38 0 cparasitic c=3.5f
Xload39 therm39 0 cparasitic c=3.5f
Xload40 therm40 0 cparasitic c=3.5f
Xload41 therm41 0 cparasitic c=3.5f
Xload42 therm42 0 cparasitic c=3.5f
Xload43 therm43 0 cparasitic c=3.5f
Xload44 therm44 0 cparasitic c=3.5f
Xload45 therm45 0 cparasitic c=3.5f
Xload46 therm46 0 cparasitic c=3.5f
Xload47 therm47 0 cparasitic c=3.5f
Xload48 therm48 0 cparasitic c=3.5f
Xload49 therm49 0 cparasitic c=3.5f
Xload50 therm50 0 cparasitic c=3.5f
Xload51 therm51 0 cparasitic c=3.5f
Xload52 therm52 0 cparasitic c=3.5f
Xload53 therm53 0 cparasitic c=3.5f
Xload54 therm54 0 cparasitic c=3.5f
Xload55 therm55 0 cparasitic c=3.5f
Xload56 therm56 0 cparasitic c=3.5f
Xload57 therm57 0 cparasitic c=3.5f
Xload58 therm58 0 cparasitic c=3.5f
Xload59 therm59 0 cparasitic c=3.5f
Xload60 therm60 0 cparasitic c=3.5f
Xload61 therm61 0 cparasitic c=3.5f
Xload62 therm62 0 cparasitic c=3.5f
Xload63 therm63 0 cparasitic c=3.5f
Xload_sign sign 0 cparasitic c=3.5f
* done clocks 65 flip-flops of the logic through a buffer tree, about 10 fF at its root
Xload_done done 0 cparasitic c=10f

.control
set num_threads=1
tran 1p 94.2n 0 10p
let half = v(vdd)[0] / 2
let conversions = 20
let stages = 64
let widths = vector(conversions) * 0
let counts = vector(conversions) * 0
let i = 0
let k = 0
let n = 0
let t = 0
let tdone = 0
let w = 0
let q = 0
let c = 0

* the swept conversions: width at the detector's outputs and the count of ones when done rises.
* done is looked for only within 4.5 ns of the conversion's own up edge, before the next conversion's
* done can come, so a conversion without done fails the run rather than shifting every later reading
* by one conversion.
while i < conversions
  let n = i + 1
  meas tran tu when v(up)=$&half rise=$&n
  meas tran td when v(down)=$&half rise=$&n
  let t = tu + 4.5e-9
  let tdone = 0
  meas tran tdone when v(done)=$&half rise=1 from=$&tu to=$&t
  if tdone < tu
    echo tdc: conversion $&n gave no done
  end
  let widths[i] = td - tu
  let t = tdone + 100e-12
  let c = 0
  let k = 0
  while k < stages
    meas tran q find v(therm$&k) at=$&t
    if q > half
      let c = c + 1
    end
    let k = k + 1
  end
  meas tran q find v(sign) at=$&t
  if q < half
    echo tdc: conversion $&n came out negative for a positive width
    let c = -c
  end
  let counts[i] = c
  let w = widths[i] * 1e12
  echo tdc: width $&w ps count $&c
  let i = i + 1
end

* measured boundaries: where the count steps up between two neighbouring widths. A boundary below
* the first width (the count there is already above zero) is not measured.
echo > tdc_bounds.txt
let i = 1
let bins = 0
while i < conversions
  let c = counts[i - 1]
  while c < counts[i]
    let t = (widths[i - 1] + widths[i]) / 2
    echo $&c $&t >> tdc_bounds.txt
    let bins = bins + 1
    let c = c + 1
  end
  let i = i + 1
end
echo bounds_measured = $&bins

* the long conversion: arrival at each sampler's inputs (stage k reads start node k+3 and stop
* node k+2: two lead stages, and the start line one node later)
meas tran tu when v(up)=$&half rise=21
meas tran td when v(down)=$&half rise=21
let w = (td - tu) * 1e12
echo long_width_ps = $&w
echo > tdc_taps.txt
* times from the long conversion's reference edge, so that the digits that echo prints resolve
* about 0.01 ps. meas keeps seven significant digits, so the long conversion must stay below
* 100 ns; at 104 ns it gave taps in 0.1 ps steps.
let k = 0
while k < stages
  let n = k + 3
  let m = k + 2
  meas tran ts when v(xdut.start$&n)=$&half cross=1 td=88.1n
  meas tran tf when v(xdut.stop$&m)=$&half cross=1 td=88.1n
  let ts = ts - 88.2e-9
  let tf = tf - 88.2e-9
  echo $&k $&ts $&tf >> tdc_taps.txt
  let k = k + 1
end
meas tran ts when v(xdut.start3)=$&half cross=1 td=88.1n
meas tran tf when v(xdut.start66)=$&half cross=1 td=88.1n
let t = (tf - ts) / 63 * 1e12
echo start_stage_ps = $&t
let t = td + 4.5e-9
meas tran tdone when v(done)=$&half rise=1 from=$&td to=$&t
let t = (tdone - td) * 1e9
echo conversion_ns = $&t
rusage all
.endc
.end
