PFD reset pulse and phase response

.include integration.spice

* Compare every 3.5 ns rather than every 6.67 ns to save run time. Each comparison has settled
* within 1.5 ns at slow, and the supply figure is scaled to 150 MHz.
.param offset=0
.param period=3.5n
.param edge=100p

* supplies
Vdd vdd 0 {vdd}
Vpfd vdd_pfd 0 {vdd}

* reference and divider drivers
Vref ref_source 0 pulse(0 {vdd} 1n {edge} {edge} {period/2-edge} {period})
Vdiv div_source 0 pulse(0 {vdd} {1n+offset} {edge} {edge} {period/2-edge} {period})
Xref_series ref_source ref_series 0 rsil w=1u l=6u
Xdiv_series div_source div_series 0 rsil w=1u l=6u
Xref_drive ref ref_series vdd 0 sg13g2_inv_1
Xdiv_drive div div_series vdd 0 sg13g2_inv_1

* align from the logic, high from 3 ns to 6.5 ns in the clear run
.param clear_level=0
Vclear clear_source 0 pwl(0 0 3n 0 {3n+edge} {vdd*clear_level} 6.5n {vdd*clear_level} {6.5n+edge} 0)
Xclear_drive clear clear_source vdd 0 sg13g2_buf_1

Xdut ref div clear up down vdd_pfd 0 pfd

* converter inputs
Xup_load up_sense up vdd 0 sg13g2_inv_2
Xdown_load down_sense down vdd 0 sg13g2_inv_2
Xup_wire up 0 cparasitic c=5f
Xdown_wire down 0 cparasitic c=5f

.control
set num_threads=1
setplot const
compose offsets values (-500p) (-200p) (-100p) (-50p) (-20p) (-10p) (-5p) (-2p) 0 2p 5p 10p 20p 50p 100p 200p 500p
let count = length(offsets)
let widths = vector(count)
let overlaps = vector(count)
let cycle_charge = 0
let index = 0
echo phase response at $&count offsets
while index < count
  let value = offsets[index]
  alterparam offset = $&value
  reset
  tran 1p 8.5n
  let half = v(vdd)[0] / 2
  let up_rise = 0
  let up_fall = 0
  let down_rise = 0
  let down_fall = 0
  meas tran up_rise when v(up)=$&half rise=1 td=5n
  meas tran up_fall when v(up)=$&half fall=1 td=5n
  meas tran down_rise when v(down)=$&half rise=1 td=5n
  meas tran down_fall when v(down)=$&half fall=1 td=5n
  let widths[index] = (up_fall - up_rise) - (down_fall - down_rise)
  let late_rise = up_rise
  if down_rise > up_rise
    let late_rise = down_rise
  end
  let early_fall = up_fall
  if down_fall < up_fall
    let early_fall = down_fall
  end
  let overlaps[index] = early_fall - late_rise
  let shown_offset = value * 1e12
  let shown_width = widths[index] * 1e12
  echo offset $&shown_offset ps: up minus down $&shown_width ps
  if value = 0
    meas tran supply_charge integ i(vpfd) from=5n to=8.5n
    let cycle_charge[0] = -supply_charge
  end
  let index = index + 1
end

* reset pulse, the narrowest overlap of up and down
let reset_ps = minimum(overlaps) * 1e12
echo reset_ps = $&reset_ps

* dead zone, the widest offset answered by less than half its size
let dead_zone = 0
let index = 0
while index < count
  let error = abs(widths[index]) - abs(offsets[index]) / 2
  if error < 0
    let dead_zone = max(dead_zone, abs(offsets[index]))
  end
  if widths[index] * offsets[index] < 0
    let dead_zone = max(dead_zone, abs(offsets[index]))
  end
  let index = index + 1
end
let dead_zone_ps = dead_zone * 1e12
echo dead_zone_ps = $&dead_zone_ps
let small_gain = (widths[9] - widths[7]) / 4p
echo small_offset_gain = $&small_gain
let skew_ps = widths[8] * 1e12
echo zero_offset_ps = $&skew_ps
let supply_ua = cycle_charge * 150e6 * 1e6
echo supply_ua = $&supply_ua

* clear an open up pulse, hold both flops through a divider and a reference edge, then release
* The drivers invert, so the reference rises at 2.75 ns and 6.25 ns and the divider at 4.25 ns and 7.75 ns.
echo clear across a restart
alterparam offset = 1.5n
alterparam clear_level = 1
reset
tran 1p 8.5n
let half = v(vdd)[0] / 2
let held = (time ge 4n) * (time le 6.6n)
let clear_left_v = max(vecmax(v(up) * held), vecmax(v(down) * held))
echo clear_left_v = $&clear_left_v
* A detector wired wrongly may leave either edge out; the figure is then left out, not made up
let clear_up_fall = 0
let clear_down_rise = 0
meas tran clear_up_fall when v(up)=$&half fall=1
meas tran clear_down_rise when v(down)=$&half rise=1
if clear_up_fall > 0
  let clear_delay_ps = (clear_up_fall - 3n) * 1e12
  echo clear_delay_ps = $&clear_delay_ps
else
  echo clear: up did not fall within the run, so there is no clear delay
end
if clear_down_rise > 0
  let release_ns = clear_down_rise * 1e9
  echo first_divider_set_ns = $&release_ns
else
  echo clear: down did not rise within the run, so there is no first divider set
end
.endc
.end
