Vernier TDC bins through zero
* Conversions through zero in both signs place the boundaries of words -2 to +15 at the slow
* corner: the zero bin, where the sign latch and the lines' first stages meet, and the bins that
* Lock uses around word +10. A long conversion of 700 ps runs both lines to the end, and its arrival
* times at every stage predict the bins beyond.
* Sweep: a first pass 6 ps apart from -40 to +170 ps, then a second pass that splits each bracket
* holding one of those boundaries in halves, or in thirds where it holds an edge of the zero bin, so
* that a boundary is placed within 1.5 ps, and within 1 ps at the zero bin. Under mismatch the kit
* buffers and the detector alone moved the width at the detector's outputs by -3.5 to +7.8 ps from
* the source's (schematic sweeps of samples 2, 5 and 8 at slow, run while this deck was written), and
* a single sweep at that resolution over that spread takes about 82 conversions against 59 here.
* The first pass reaches +170 ps because in sample 9 word +15 began beyond the 140 ps of a shorter one.
* Writes tdc_conversions.txt (width at the detector's outputs, signed word) and tdc_taps.txt (stage,
* start arrival, stop arrival); benches/tdc_post.py finds the boundaries and prints step_ps, the
* widest bin, and zero_bin_ps.

.include integration.spice
.option klu

* power
Vdd vdd 0 {vdd}

* delay of the divided clock after the reference in each slot: a first conversion from the operating
* point, which is not read, the long conversion, then the first pass; the second pass sets them again
.param
+ w1=0p w2=700p w3=-40p w4=-34p w5=-28p w6=-22p w7=-16p w8=-10p
+ w9=-4p w10=2p w11=8p w12=14p w13=20p w14=26p w15=32p w16=38p
+ w17=44p w18=50p w19=56p w20=62p w21=68p w22=74p w23=80p w24=86p
+ w25=92p w26=98p w27=104p w28=110p w29=116p w30=122p w31=128p w32=134p
+ w33=140p w34=146p w35=152p w36=158p w37=164p w38=170p

* reference and divided clock: a rising edge every 4.3 ns, both through 6 um of poly resistor and a
* kit buffer, so the detector sees real edges. At slow, nominal, the lines and samplers were idle
* 5.03 to 5.06 ns after the reference edge and the next conversion's edges reach the lines 1.06 ns
* after its own, so the slot keeps one conversion in the lines at a time with 0.3 ns to spare. The
* long conversion's taps are its first crossings from 0.3 ns after its reference edge, so the slot
* before it is 5 ns and its own 5.5 ns, and every node is idle when they are read.
Vref ref_source 0 pwl(
+ 0 0
+ 1.0000n 0 1.0500n {vdd} 3.5000n {vdd} 3.5500n 0
+ 6.0000n 0 6.0500n {vdd} 8.5000n {vdd} 8.5500n 0
+ 11.5000n 0 11.5500n {vdd} 14.0000n {vdd} 14.0500n 0
+ 15.8000n 0 15.8500n {vdd} 18.3000n {vdd} 18.3500n 0
+ 20.1000n 0 20.1500n {vdd} 22.6000n {vdd} 22.6500n 0
+ 24.4000n 0 24.4500n {vdd} 26.9000n {vdd} 26.9500n 0
+ 28.7000n 0 28.7500n {vdd} 31.2000n {vdd} 31.2500n 0
+ 33.0000n 0 33.0500n {vdd} 35.5000n {vdd} 35.5500n 0
+ 37.3000n 0 37.3500n {vdd} 39.8000n {vdd} 39.8500n 0
+ 41.6000n 0 41.6500n {vdd} 44.1000n {vdd} 44.1500n 0
+ 45.9000n 0 45.9500n {vdd} 48.4000n {vdd} 48.4500n 0
+ 50.2000n 0 50.2500n {vdd} 52.7000n {vdd} 52.7500n 0
+ 54.5000n 0 54.5500n {vdd} 57.0000n {vdd} 57.0500n 0
+ 58.8000n 0 58.8500n {vdd} 61.3000n {vdd} 61.3500n 0
+ 63.1000n 0 63.1500n {vdd} 65.6000n {vdd} 65.6500n 0
+ 67.4000n 0 67.4500n {vdd} 69.9000n {vdd} 69.9500n 0
+ 71.7000n 0 71.7500n {vdd} 74.2000n {vdd} 74.2500n 0
+ 76.0000n 0 76.0500n {vdd} 78.5000n {vdd} 78.5500n 0
+ 80.3000n 0 80.3500n {vdd} 82.8000n {vdd} 82.8500n 0
+ 84.6000n 0 84.6500n {vdd} 87.1000n {vdd} 87.1500n 0
+ 88.9000n 0 88.9500n {vdd} 91.4000n {vdd} 91.4500n 0
+ 93.2000n 0 93.2500n {vdd} 95.7000n {vdd} 95.7500n 0
+ 97.5000n 0 97.5500n {vdd} 100.0000n {vdd} 100.0500n 0
+ 101.8000n 0 101.8500n {vdd} 104.3000n {vdd} 104.3500n 0
+ 106.1000n 0 106.1500n {vdd} 108.6000n {vdd} 108.6500n 0
+ 110.4000n 0 110.4500n {vdd} 112.9000n {vdd} 112.9500n 0
+ 114.7000n 0 114.7500n {vdd} 117.2000n {vdd} 117.2500n 0
+ 119.0000n 0 119.0500n {vdd} 121.5000n {vdd} 121.5500n 0
+ 123.3000n 0 123.3500n {vdd} 125.8000n {vdd} 125.8500n 0
+ 127.6000n 0 127.6500n {vdd} 130.1000n {vdd} 130.1500n 0
+ 131.9000n 0 131.9500n {vdd} 134.4000n {vdd} 134.4500n 0
+ 136.2000n 0 136.2500n {vdd} 138.7000n {vdd} 138.7500n 0
+ 140.5000n 0 140.5500n {vdd} 143.0000n {vdd} 143.0500n 0
+ 144.8000n 0 144.8500n {vdd} 147.3000n {vdd} 147.3500n 0
+ 149.1000n 0 149.1500n {vdd} 151.6000n {vdd} 151.6500n 0
+ 153.4000n 0 153.4500n {vdd} 155.9000n {vdd} 155.9500n 0
+ 157.7000n 0 157.7500n {vdd} 160.2000n {vdd} 160.2500n 0
+ 162.0000n 0 162.0500n {vdd} 164.5000n {vdd} 164.5500n 0)
Vdiv div_source 0 pwl(
+ 0 0
+ {1.0000n+w1} 0 {1.0500n+w1} {vdd} 3.5000n {vdd} 3.5500n 0
+ {6.0000n+w2} 0 {6.0500n+w2} {vdd} 8.5000n {vdd} 8.5500n 0
+ {11.5000n+w3} 0 {11.5500n+w3} {vdd} 14.0000n {vdd} 14.0500n 0
+ {15.8000n+w4} 0 {15.8500n+w4} {vdd} 18.3000n {vdd} 18.3500n 0
+ {20.1000n+w5} 0 {20.1500n+w5} {vdd} 22.6000n {vdd} 22.6500n 0
+ {24.4000n+w6} 0 {24.4500n+w6} {vdd} 26.9000n {vdd} 26.9500n 0
+ {28.7000n+w7} 0 {28.7500n+w7} {vdd} 31.2000n {vdd} 31.2500n 0
+ {33.0000n+w8} 0 {33.0500n+w8} {vdd} 35.5000n {vdd} 35.5500n 0
+ {37.3000n+w9} 0 {37.3500n+w9} {vdd} 39.8000n {vdd} 39.8500n 0
+ {41.6000n+w10} 0 {41.6500n+w10} {vdd} 44.1000n {vdd} 44.1500n 0
+ {45.9000n+w11} 0 {45.9500n+w11} {vdd} 48.4000n {vdd} 48.4500n 0
+ {50.2000n+w12} 0 {50.2500n+w12} {vdd} 52.7000n {vdd} 52.7500n 0
+ {54.5000n+w13} 0 {54.5500n+w13} {vdd} 57.0000n {vdd} 57.0500n 0
+ {58.8000n+w14} 0 {58.8500n+w14} {vdd} 61.3000n {vdd} 61.3500n 0
+ {63.1000n+w15} 0 {63.1500n+w15} {vdd} 65.6000n {vdd} 65.6500n 0
+ {67.4000n+w16} 0 {67.4500n+w16} {vdd} 69.9000n {vdd} 69.9500n 0
+ {71.7000n+w17} 0 {71.7500n+w17} {vdd} 74.2000n {vdd} 74.2500n 0
+ {76.0000n+w18} 0 {76.0500n+w18} {vdd} 78.5000n {vdd} 78.5500n 0
+ {80.3000n+w19} 0 {80.3500n+w19} {vdd} 82.8000n {vdd} 82.8500n 0
+ {84.6000n+w20} 0 {84.6500n+w20} {vdd} 87.1000n {vdd} 87.1500n 0
+ {88.9000n+w21} 0 {88.9500n+w21} {vdd} 91.4000n {vdd} 91.4500n 0
+ {93.2000n+w22} 0 {93.2500n+w22} {vdd} 95.7000n {vdd} 95.7500n 0
+ {97.5000n+w23} 0 {97.5500n+w23} {vdd} 100.0000n {vdd} 100.0500n 0
+ {101.8000n+w24} 0 {101.8500n+w24} {vdd} 104.3000n {vdd} 104.3500n 0
+ {106.1000n+w25} 0 {106.1500n+w25} {vdd} 108.6000n {vdd} 108.6500n 0
+ {110.4000n+w26} 0 {110.4500n+w26} {vdd} 112.9000n {vdd} 112.9500n 0
+ {114.7000n+w27} 0 {114.7500n+w27} {vdd} 117.2000n {vdd} 117.2500n 0
+ {119.0000n+w28} 0 {119.0500n+w28} {vdd} 121.5000n {vdd} 121.5500n 0
+ {123.3000n+w29} 0 {123.3500n+w29} {vdd} 125.8000n {vdd} 125.8500n 0
+ {127.6000n+w30} 0 {127.6500n+w30} {vdd} 130.1000n {vdd} 130.1500n 0
+ {131.9000n+w31} 0 {131.9500n+w31} {vdd} 134.4000n {vdd} 134.4500n 0
+ {136.2000n+w32} 0 {136.2500n+w32} {vdd} 138.7000n {vdd} 138.7500n 0
+ {140.5000n+w33} 0 {140.5500n+w33} {vdd} 143.0000n {vdd} 143.0500n 0
+ {144.8000n+w34} 0 {144.8500n+w34} {vdd} 147.3000n {vdd} 147.3500n 0
+ {149.1000n+w35} 0 {149.1500n+w35} {vdd} 151.6000n {vdd} 151.6500n 0
+ {153.4000n+w36} 0 {153.4500n+w36} {vdd} 155.9000n {vdd} 155.9500n 0
+ {157.7000n+w37} 0 {157.7500n+w37} {vdd} 160.2000n {vdd} 160.2500n 0
+ {162.0000n+w38} 0 {162.0500n+w38} {vdd} 164.5000n {vdd} 164.5500n 0)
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
let stages = 64
let half = 0
let n = 0
let k = 0
let t = 0
let tu = 0
let td = 0
let tdone = 0
let w = 0
let q = 0
let c = 0

* first pass. Each conversion gives the width at the detector's outputs and the signed count 100 ps
* after done. done is looked for only within 4.5 ns of the conversion's first edge, so a conversion
* without done fails the run rather than shifting every later reading by one conversion.
tran 1p 166.6n 0 10p
let coarse = vector(36) * 6e-12 - 40e-12
let words = vector(36) * 0
let half = v(vdd)[0] / 2
echo > tdc_conversions.txt
let n = 3
let last = 36 + 2
while n <= last
  meas tran w trig v(up) val=$&half rise=$&n targ v(down) val=$&half rise=$&n
  meas tran tu when v(up)=$&half rise=$&n
  meas tran td when v(down)=$&half rise=$&n
  let t = tu
  if td < tu
    let t = td
  end
  let tdone = t + 4.5e-9
  meas tran tdone when v(done)=$&half rise=1 from=$&t to=$&tdone
  let t = tdone + 100e-12
  * read the samplers at the first time point after t, by index, since a find scans the whole run
  let index = floor(mean(time lt t) * length(time))
  let c = 0
  let k = 0
  while k < stages
    let q = v(therm$&k)[index]
    if q > half
      let c = c + 1
    end
    let k = k + 1
  end
  meas tran q find v(sign) at=$&t
  if q < half
    let c = -c
  end
  let words[n - 3] = c
  echo $&w $&c >> tdc_conversions.txt
  let w = w * 1e12
  echo tdc: width $&w ps word $&c
  let n = n + 1
end

* the long conversion: arrival at each sampler's inputs (stage k reads start node k+3 and stop
* node k+2: two lead stages, and the start line one node later), from its reference edge
meas tran tu when v(up)=$&half rise=2
meas tran td when v(down)=$&half rise=2
let w = (td - tu) * 1e12
echo long_width_ps = $&w
echo > tdc_taps.txt
let k = 0
while k < stages
  let n = k + 3
  let m = k + 2
  meas tran ts when v(xdut.start$&n)=$&half cross=1 td=6.3000n
  meas tran tf when v(xdut.stop$&m)=$&half cross=1 td=6.3000n
  let ts = ts - 6.0000e-9
  let tf = tf - 6.0000e-9
  echo $&k $&ts $&tf >> tdc_taps.txt
  let k = k + 1
end
meas tran ts when v(xdut.start3)=$&half cross=1 td=6.3000n
meas tran tf when v(xdut.start66)=$&half cross=1 td=6.3000n
let t = (tf - ts) / 63 * 1e12
echo start_stage_ps = $&t
let t = td + 4.5e-9
meas tran tdone when v(done)=$&half rise=1 from=$&td to=$&t
let t = (tdone - td) * 1e9
echo conversion_ns = $&t

* second pass: split each bracket of the first pass that holds a boundary of words -2 to +15, in
* thirds where it holds boundary 0 or +1 (the zero bin's edges), else in halves. A first pass that
* reads more than 24 conversions' worth of brackets leaves the rest at 6 ps, which the post reports.
let plan = vector(24) * 0
let count = 0
let i = 0
while i < 36 - 1
  let low = words[i] + 1
  let high = words[i + 1]
  let split = 0
  if high >= low
    if high >= -2
      if low <= 15
        let split = 2
        if low <= 1
          if high >= 0
            let split = 3
          end
        end
      end
    end
  end
  let j = 1
  while j < split
    if count < 24
      let plan[count] = coarse[i] + (coarse[i + 1] - coarse[i]) * j / split
      let count = count + 1
    end
    let j = j + 1
  end
  let i = i + 1
end
echo second_pass_conversions = $&count
if count > 0
  alterparam w1 = 0
  let j = 0
  while j < count
    let n = j + 2
    let w = plan[j]
    alterparam w$&n = $&w
    let j = j + 1
  end
  let t = 11.5000e-9 + 4.3e-9 * (count - 2) + 4.6e-9
  if count < 2
    let t = 6.0000e-9 + 4.6e-9
  end
  set stop2 = "$&t"
  set second = "$&count"
  reset
  tran 1p $stop2 0 10p
  let half = v(vdd)[0] / 2
  let count = $second
  let stages = 64
  let n = 2
  let last = count + 1
  while n <= last
    meas tran w trig v(up) val=$&half rise=$&n targ v(down) val=$&half rise=$&n
    meas tran tu when v(up)=$&half rise=$&n
    meas tran td when v(down)=$&half rise=$&n
    let t = tu
    if td < tu
      let t = td
    end
    let tdone = t + 4.5e-9
    meas tran tdone when v(done)=$&half rise=1 from=$&t to=$&tdone
    let t = tdone + 100e-12
    * read the samplers at the first time point after t, by index, since a find scans the whole run
    let index = floor(mean(time lt t) * length(time))
    let c = 0
    let k = 0
    while k < stages
      let q = v(therm$&k)[index]
      if q > half
        let c = c + 1
      end
      let k = k + 1
    end
    meas tran q find v(sign) at=$&t
    if q < half
      let c = -c
    end
    echo $&w $&c >> tdc_conversions.txt
    let w = w * 1e12
    echo tdc: width $&w ps word $&c
    let n = n + 1
  end
end
rusage all
.endc
.end
