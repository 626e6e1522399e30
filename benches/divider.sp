TSPC divider division, restart, timeout and top clock frequency

.include integration.spice

.param fclk=2.4g
.param ref_delay=1.5n
.param ref_level=1
.param align_level=0
.param align_drop=1u

* supplies
Vdd vdd 0 {vdd}
Vdut vdd_dut 0 {vdd}

* 2.4 GHz clock
Vclk clk_source 0 pulse(0 {vdd} 0.2n 30p 30p {0.5/fclk-30p} {1/fclk})
Xclk_drive clk clk_source vdd 0 sg13g2_buf_4

* reference, rising at the divider when the source falls
Vref ref_source 0 pulse({vdd*ref_level} 0 {ref_delay-0.1n} 100p 100p 3.233n 6.6667n)
Xref_series ref_source ref_series 0 rsil w=1u l=6u
Xref_drive ref ref_series vdd 0 sg13g2_inv_1

* align from the logic
Valign align_source 0 pwl(0 {vdd*align_level} {align_drop} {vdd*align_level} {align_drop+100p} 0)
Xalign_drive align align_source vdd 0 sg13g2_buf_1

Xdut clk ref align out timeout vdd_dut 0 tspc_divider

* loads: the detector, the logic's clock root and its wire
Xdetector ref out align up down vdd 0 pfd
Xlogic_clock logic_clock out vdd 0 sg13g2_buf_4
Xout_wire out 0 cparasitic c=30f
Xtimeout_input timeout_sense timeout vdd 0 sg13g2_buf_1

* start every run with out high, the counter at 2 and the control flops clear
* .ic takes no parameters, so 1.2 V stands for a high node at every corner.
.ic v(xdut.ring1_b)=0 v(xdut.ring2_b)=0 v(xdut.qb3)=1.2 v(xdut.qb4)=1.2 v(xdut.xstage4.y)=0
.ic v(xdut.out_b)=0 v(xdut.sync1_b)=1.2 v(xdut.release_b)=1.2
.ic v(xdut.xseen.net5)=0 v(xdut.xhold.net5)=0 v(xdut.xedge.net5)=0 v(xdut.xtimeout.net5)=0

* Skip gmin stepping. It never converges with the floating nodes of the dynamic counter and costs
* ten seconds a run.
.option gminsteps=0

.control
set num_threads=1
setplot const
let phases = 16
let waits = vector(phases)
let delays = vector(phases)
let pulses = vector(phases)
let index = 0
let low = 2.4g
let high = 7.2g
let step = 0

* free division
echo free division at 2.4 GHz
tran 8p 12.5n
let half = v(vdd)[0] / 2
meas tran free_rise1 when v(out)=$&half rise=1
meas tran free_fall1 when v(out)=$&half fall=1 td=$&free_rise1
meas tran free_rise2 when v(out)=$&half rise=1 td=$&free_fall1
let free_period_ns = (free_rise2 - free_rise1) * 1e9
let free_high_ns = (free_fall1 - free_rise1) * 1e9
echo free_period_ns = $&free_period_ns
echo free_high_ns = $&free_high_ns
meas tran supply_current avg i(vdut) from=$&free_rise1 to=$&free_rise2
let supply_ua = -supply_current * 1e6
echo supply_ua = $&supply_ua

* restarts
* The reference runs on before and after the hold, so the first edge after the hold is taken. Its
* phase steps by a sixteenth of an out cycle plus a sixteenth of a clock period, which wraps once
* around the 6.67 ns cycle and steps once through the 2.4 GHz period.
echo restarts at $&phases reference phases
alterparam align_level = 1
while index < phases
  let nominal = 1.6n + index * (6.6667n + 416.67p) / phases
  let start = nominal
  if start > 6.9n
    let start = start - 6.6667n
  end
  alterparam ref_delay = $&start
  reset
  let stop = nominal + 10.1n
  tran 8p $&stop
  let half = v(vdd)[0] / 2
  let hold_start = 0
  let caught = 0
  let ref_edge = 0
  let restart_rise = 0
  let restart_fall = 0
  meas tran hold_start when v(out)=$&half fall=1
  meas tran caught when v(xdut.edge)=$&half rise=1
  let edge_window = caught - 0.6n
  meas tran ref_edge when v(ref)=$&half rise=1 td=$&edge_window
  meas tran restart_rise when v(out)=$&half rise=1 td=$&hold_start
  meas tran restart_fall when v(out)=$&half fall=1 td=$&restart_rise
  let waits[index] = ref_edge - hold_start
  let delays[index] = restart_rise - ref_edge
  let pulses[index] = min(restart_rise - hold_start, restart_fall - restart_rise)
  let shown_wait = waits[index] * 1e9
  let shown_delay = delays[index] * 1e9
  let shown_pulse = pulses[index] * 1e9
  echo phase $&index: reference $&shown_wait ns after the hold, out $&shown_delay ns after the reference, shortest pulse $&shown_pulse ns
  let index = index + 1
end
let min_pulse_ns = minimum(pulses) * 1e9
let delay_spread_ps = (maximum(delays) - minimum(delays)) * 1e12
let restart_delay_ns = minimum(delays) * 1e9
echo min_pulse_ns = $&min_pulse_ns
echo delay_spread_ps = $&delay_spread_ps
echo restart_delay_ns = $&restart_delay_ns

* reference lost while held
echo restart with no reference
alterparam ref_level = 0
alterparam align_drop = 38n
reset
tran 8p 42.5n
let half = v(vdd)[0] / 2
meas tran lost_hold when v(out)=$&half fall=1
meas tran lost_rise1 when v(out)=$&half rise=1 td=$&lost_hold
meas tran lost_rise2 when v(out)=$&half rise=1 td=$&lost_rise1
meas tran timeout_rise when v(timeout)=$&half rise=1
meas tran timeout_fall when v(timeout)=$&half fall=1 td=$&timeout_rise
let timeout_ns = (lost_rise1 - lost_hold) * 1e9
let resumed_period_ns = (lost_rise2 - lost_rise1) * 1e9
let timeout_flag_ns = (timeout_rise - lost_hold) * 1e9
let timeout_clear_ns = (timeout_fall - 38n) * 1e9
echo timeout_ns = $&timeout_ns
echo resumed_period_ns = $&resumed_period_ns
echo timeout_flag_ns = $&timeout_flag_ns
echo timeout_clear_ns = $&timeout_clear_ns

* top clock frequency, by bisection
* A trial passes when out stays low and then high for 8 clock periods each, within 5 %.
echo top clock frequency
alterparam ref_level = 1
alterparam align_level = 0
while step < 5
  setplot const
  let trial = (low + high) / 2
  alterparam fclk = $&trial
  reset
  let stop = 1.8n + 18 / trial
  let tstep = 0.02 / trial
  tran $&tstep $&stop
  let half = v(vdd)[0] / 2
  let trial_fall1 = 0
  let trial_rise = 0
  let trial_fall2 = 0
  meas tran trial_fall1 when v(out)=$&half fall=1
  meas tran trial_rise when v(out)=$&half rise=1 td=$&trial_fall1
  meas tran trial_fall2 when v(out)=$&half fall=1 td=$&trial_rise
  let low_error = abs((trial_rise - trial_fall1) * trial / 8 - 1)
  let high_error = abs((trial_fall2 - trial_rise) * trial / 8 - 1)
  let shown_trial = trial / 1e9
  if low_error < 0.05 & high_error < 0.05
    echo $&shown_trial GHz divides
    let low = trial
  else
    echo $&shown_trial GHz fails
    let high = trial
  end
  let step = step + 1
end
let fmax_ghz = low / 1e9
echo fmax_ghz = $&fmax_ghz
.endc
.end
