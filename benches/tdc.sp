Vernier TDC code bins

.include integration.spice

.param skew=0.9n
.param first_edge=100p

* power
Vdd vdd 0 {vdd}

* reference and divided clock, one rising edge each through the kit drivers
Vref ref_source 0 pulse({vdd} 0 {first_edge} 50p 50p 40n 80n)
Vdiv div_source 0 pulse({vdd} 0 {first_edge+skew} 50p 50p 40n 80n)
Xref_series ref_source ref_series 0 rsil w=1u l=6u
Xdiv_series div_source div_series 0 rsil w=1u l=6u
Xref_drive ref ref_series vdd 0 sg13g2_inv_1
Xdiv_drive div div_series vdd 0 sg13g2_inv_1

* detector and converter
Xpfd ref div up down vdd 0 pfd
Xdut up down therm63 therm62 therm61 therm60 therm59 therm58 therm57 therm56
+ therm55 therm54 therm53 therm52 therm51 therm50 therm49 therm48
+ therm47 therm46 therm45 therm44 therm43 therm42 therm41 therm40
+ therm39 therm38 therm37 therm36 therm35 therm34 therm33 therm32
+ therm31 therm30 therm29 therm28 therm27 therm26 therm25 therm24
+ therm23 therm22 therm21 therm20 therm19 therm18 therm17 therm16
+ therm15 therm14 therm13 therm12 therm11 therm10 therm9 therm8
+ therm7 therm6 therm5 therm4 therm3 therm2 therm1 therm0
+ sign done vdd 0 vernier_tdc

* logic inputs: a flip-flop D pin (1.55 fF in the kit's typical Liberty) and 20 um of wire
Xload63 therm63 0 cparasitic c=3.5f
Xload62 therm62 0 cparasitic c=3.5f
Xload61 therm61 0 cparasitic c=3.5f
Xload60 therm60 0 cparasitic c=3.5f
Xload59 therm59 0 cparasitic c=3.5f
Xload58 therm58 0 cparasitic c=3.5f
Xload57 therm57 0 cparasitic c=3.5f
Xload56 therm56 0 cparasitic c=3.5f
Xload55 therm55 0 cparasitic c=3.5f
Xload54 therm54 0 cparasitic c=3.5f
Xload53 therm53 0 cparasitic c=3.5f
Xload52 therm52 0 cparasitic c=3.5f
Xload51 therm51 0 cparasitic c=3.5f
Xload50 therm50 0 cparasitic c=3.5f
Xload49 therm49 0 cparasitic c=3.5f
Xload48 therm48 0 cparasitic c=3.5f
Xload47 therm47 0 cparasitic c=3.5f
Xload46 therm46 0 cparasitic c=3.5f
Xload45 therm45 0 cparasitic c=3.5f
Xload44 therm44 0 cparasitic c=3.5f
Xload43 therm43 0 cparasitic c=3.5f
Xload42 therm42 0 cparasitic c=3.5f
Xload41 therm41 0 cparasitic c=3.5f
Xload40 therm40 0 cparasitic c=3.5f
Xload39 therm39 0 cparasitic c=3.5f
Xload38 therm38 0 cparasitic c=3.5f
Xload37 therm37 0 cparasitic c=3.5f
Xload36 therm36 0 cparasitic c=3.5f
Xload35 therm35 0 cparasitic c=3.5f
Xload34 therm34 0 cparasitic c=3.5f
Xload33 therm33 0 cparasitic c=3.5f
Xload32 therm32 0 cparasitic c=3.5f
Xload31 therm31 0 cparasitic c=3.5f
Xload30 therm30 0 cparasitic c=3.5f
Xload29 therm29 0 cparasitic c=3.5f
Xload28 therm28 0 cparasitic c=3.5f
Xload27 therm27 0 cparasitic c=3.5f
Xload26 therm26 0 cparasitic c=3.5f
Xload25 therm25 0 cparasitic c=3.5f
Xload24 therm24 0 cparasitic c=3.5f
Xload23 therm23 0 cparasitic c=3.5f
Xload22 therm22 0 cparasitic c=3.5f
Xload21 therm21 0 cparasitic c=3.5f
Xload20 therm20 0 cparasitic c=3.5f
Xload19 therm19 0 cparasitic c=3.5f
Xload18 therm18 0 cparasitic c=3.5f
Xload17 therm17 0 cparasitic c=3.5f
Xload16 therm16 0 cparasitic c=3.5f
Xload15 therm15 0 cparasitic c=3.5f
Xload14 therm14 0 cparasitic c=3.5f
Xload13 therm13 0 cparasitic c=3.5f
Xload12 therm12 0 cparasitic c=3.5f
Xload11 therm11 0 cparasitic c=3.5f
Xload10 therm10 0 cparasitic c=3.5f
Xload9 therm9 0 cparasitic c=3.5f
Xload8 therm8 0 cparasitic c=3.5f
Xload7 therm7 0 cparasitic c=3.5f
Xload6 therm6 0 cparasitic c=3.5f
Xload5 therm5 0 cparasitic c=3.5f
Xload4 therm4 0 cparasitic c=3.5f
Xload3 therm3 0 cparasitic c=3.5f
Xload2 therm2 0 cparasitic c=3.5f
Xload1 therm1 0 cparasitic c=3.5f
Xload0 therm0 0 cparasitic c=3.5f
Xload_sign sign 0 cparasitic c=3.5f
Xload_done done 0 cparasitic c=3.5f

* The detector and the converter's input latches hold state, so start the operating point from idle.
.nodeset v(up)=0 v(down)=0 v(xdut.upl)=0 v(xdut.downl)=0


.control
set num_threads=1
setplot const

* search settings, by count
let stages = 64
let spread = 1.5e-12
let first_window = 40e-12
let window = 2e-12
let first_steps = 10
let steps = 5
let budget = 2
let settle = 250e-12
let sampling_guess = 0

let start_times = vector(stages) * 0
let stop_times = vector(stages) * 0
let offsets = vector(stages) * 0
let predicted = vector(stages - 1) * 0
let boundaries = vector(stages) * 0
let measured = vector(stages) * 0
let wanted = vector(stages) * 0
let k = 0
let t = 0
let half = 0
let up_time = 0
let down_time = 0
let path = 0
let low = 0
let high = 0
let middle = 0
let decision = 0
let stop_time = 0
let end_time = 0
let count = 0
let skipped = 0
let pass = 0
let runs = 0
let sampling = 0
let sampling_known = 0
let widest = 0
let widest_bin = 0
let value = 0
let guess = 0
let iteration = 0
let low_width = 0
let high_width = 0
let width_now = 0
let edge_hit = 0
let attempt = 0
let narrow = 0
let low_start = 0
let high_start = 0

* run one long pulse so both edges cross every stage
echo tdc: long pulse through both lines
alterparam skew = 0.9n
reset
tran 4p 5.4n
let half = v(vdd)[0] / 2
meas tran up_time when v(up)=$&half rise=1
meas tran down_time when v(down)=$&half rise=1
let path = down_time - up_time - 0.9e-9
let k = 0
while k < stages
  meas tran t_start when v(xdut.sa$&k)=v(xdut.sb$&k) cross=1
  meas tran t_stop when v(xdut.fa$&k)=v(xdut.fb$&k) cross=1
  let start_times[k] = t_start
  let stop_times[k] = t_stop
  let offsets[k] = (t_start - up_time) - (t_stop - down_time)
  let k = k + 1
end

* write the taps
echo "# k t_start_s t_stop_s (from the up and down pins)" > tdc_taps.txt
let k = 0
while k < stages
  let t = start_times[k] - up_time
  let value = stop_times[k] - down_time
  echo $&k $&t $&value >> tdc_taps.txt
  let k = k + 1
end

* predict every bin from the taps
let k = 0
let widest = 0
while k < stages - 1
  let predicted[k] = offsets[k + 1] - offsets[k]
  if predicted[k] > widest
    let widest = predicted[k]
  end
  let k = k + 1
end
let value = (offsets[stages - 1] - offsets[0]) / (stages - 1) * 1e12
echo line_step_ps = $&value
let value = value * stages
echo range_ps = $&value
let value = widest * 1e12
echo predicted_step_ps = $&value

* pick the boundaries of every bin within the spread of the widest, the widest bin first
let k = 0
while k < stages - 1
  if predicted[k] >= widest - spread
    if wanted[k] < 0.5
      let wanted[k] = 1
    end
    if wanted[k + 1] < 0.5
      let wanted[k + 1] = 1
    end
  end
  if predicted[k] = widest
    let wanted[k] = 2
    let wanted[k + 1] = 2
  end
  let k = k + 1
end

* bisect each wanted boundary on the pulse width seen at the converter's pins
echo "# k boundary_s (pulse width at the up and down pins)" > tdc_bounds.txt
let count = 0
let pass = 2
while pass > 0.5
let k = 0
while k < stages
  if wanted[k] = pass
    if count >= budget
      let skipped = skipped + 1
    else
      let count = count + 1
      let attempt = 0
      let edge_hit = 1
      while edge_hit > 0.5
        let narrow = 0
        if sampling_known > 0.5
          if attempt < 0.5
            let narrow = 1
          end
        end
        if narrow > 0.5
          let guess = offsets[k] + sampling
          let low = guess - window
          let high = guess + window
          let iteration = steps
        else
          let guess = offsets[k] + sampling_guess
          let low = guess - first_window
          let high = guess + first_window
          let iteration = first_steps
        end
        let low_start = low
        let high_start = high
        let stop_time = start_times[k] + settle
        let end_time = stop_time + 20e-12
        let low_width = low
        let high_width = high
        while iteration > 0
          let middle = (low + high) / 2
          let value = middle - path
          alterparam skew = $&value
          reset
          tran 5p $&end_time
          echo tdc: boundary $&k run $&runs
          let runs = runs + 1
          meas tran up_time when v(up)=$&half rise=1
          meas tran down_time when v(down)=$&half rise=1
          let width_now = down_time - up_time
          meas tran decision find v(xdut.ra$&k) at=$&stop_time
          if decision > half
            let high = middle
            let high_width = width_now
          else
            let low = middle
            let low_width = width_now
          end
          let iteration = iteration - 1
        end
        let edge_hit = 0
        if high = high_start
          let edge_hit = 1
        end
        if low = low_start
          let edge_hit = 1
        end
        let attempt = attempt + 1
        if narrow < 0.5
          let edge_hit = 0
        end
      end
      let edge_hit = 0
      if high = high_start
        let edge_hit = 1
      end
      if low = low_start
        let edge_hit = 1
      end
      let boundaries[k] = (low_width + high_width) / 2
      let measured[k] = 1 - edge_hit
      if sampling_known < 0.5
        let sampling = boundaries[k] - offsets[k]
        let sampling_known = 1
      end
      let value = boundaries[k]
      echo $&k $&value >> tdc_bounds.txt
      let value = (boundaries[k] - offsets[k]) * 1e12
      echo tdc: boundary $&k is $&value ps after its tap
    end
  end
  let k = k + 1
end
let pass = pass - 1
end
echo tdc: $&runs short conversions, $&skipped boundaries left out by the budget

* report the widest measured bin
let widest_bin = 0
let k = 0
while k < stages - 1
  if measured[k] > 0.5
    if measured[k + 1] > 0.5
      let value = boundaries[k + 1] - boundaries[k]
      if value > widest_bin
        let widest_bin = value
      end
    end
  end
  let k = k + 1
end
if widest_bin > 0
  let value = widest_bin * 1e12
  echo step_ps = $&value
else
  echo tdc: no bin has both boundaries measured
end
.endc

.end
