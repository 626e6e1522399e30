Wien bridge phase against drive frequency

.include integration.spice

.param fdrive=9.375e6
.param period={1/fdrive}
.param edge=100p

* supplies, one for each block and one for the kit logic
VDDB vddb 0 {vdd}
VDDM vddm 0 {vdd}
VDDL vddl 0 {vdd}

* logic-level drive, references and clock through kit buffers
VDRIVE sdrive 0 PULSE(0 {vdd} 0 {edge} {edge} {period/2-edge} {period})
VPHASE0 sphase0 0 PULSE(0 {vdd} {3*period/16} {edge} {edge} {period/2-edge} {period})
VPHASE1 sphase1 0 PULSE(0 {vdd} {5*period/16} {edge} {edge} {period/2-edge} {period})
XBDRIVE drive sdrive vddl 0 sg13g2_buf_2
XBCLK clk sdrive vddl 0 sg13g2_buf_2
XBPHASE0 phase0 sphase0 vddl 0 sg13g2_buf_2
XBPHASE1 phase1 sphase1 vddl 0 sg13g2_buf_2

* load the bridge with its modulator
XBRIDGE drive out_p out_n vddb 0 wien_bridge
XMOD out_p out_n phase0 phase1 clk bit vddm 0 bridge_modulator
XBIT bit_load bit vddl 0 sg13g2_buf_1

.control
set num_threads=1
let freq = vector(5)
let phase = vector(5)
let count = 0
let bridge_supply = 0
let modulator_supply = 0
let short = 0

* sweep the drive over -2 % to +2 %
foreach scale 0.98 0.99 1.00 1.01 1.02
  let fd = 9.375e6*$scale
  alterparam fdrive = $&fd
  reset
  let tper = 1/fd
  let tstep = tper/200
  let tstop = 24*tper
  tran $&tstep $&tstop
  linearize v(out_p) v(out_n) v(drive) i(VDDB) i(VDDM)
  let reached = time[length(time)-1]
  if reached lt 0.999*tstop
    echo "error: run stopped at $&reached s"
    let const.short = const.short + 1
  end

  * take the fundamental over the last 8 cycles
  let inside = (time ge 16*tper) * (time lt 24*tper)
  let w = 2*pi*fd
  let diff = v(out_p) - v(out_n)
  let diff_s = mean(diff*sin(w*time)*inside)
  let diff_c = mean(diff*cos(w*time)*inside)
  let drive_s = mean(v(drive)*sin(w*time)*inside)
  let drive_c = mean(v(drive)*cos(w*time)*inside)
  let angle = ph(diff_s + j(diff_c)) - ph(drive_s + j(drive_c))
  if angle gt pi
    let angle = angle - 2*pi
  end
  if angle lt -pi
    let angle = angle + 2*pi
  end
  let angle_mrad = 1000*angle
  echo "phase at $scale of 9.375 MHz: $&angle_mrad mrad"
  let const.freq[const.count] = fd
  let const.phase[const.count] = angle
  let const.bridge_supply = const.bridge_supply - mean(i(VDDB)*inside)/mean(inside)/5
  let const.modulator_supply = const.modulator_supply - mean(i(VDDM)*inside)/mean(inside)/5
  let const.count = const.count + 1
end
setplot const
if short gt 0
  quit 1
end

* report each point
let phase_m2pct_mrad = 1000*phase[0]
let phase_m1pct_mrad = 1000*phase[1]
let phase_0_mrad = 1000*phase[2]
let phase_p1pct_mrad = 1000*phase[3]
let phase_p2pct_mrad = 1000*phase[4]
echo "phase_m2pct_mrad = $&phase_m2pct_mrad"
echo "phase_m1pct_mrad = $&phase_m1pct_mrad"
echo "phase_0_mrad = $&phase_0_mrad"
echo "phase_p1pct_mrad = $&phase_p1pct_mrad"
echo "phase_p2pct_mrad = $&phase_p2pct_mrad"

* solve the bridge phase law at each point for the balance, then average
* Solving the phase law instead of extrapolating a line keeps f0 right at the corners, where balance lies 20 % away.
let tangent = tan(phase)
let ratio = (sqrt(9*tangent*tangent + 4) - 3*tangent)/2
let f0_mhz = mean(freq/ratio)/1e6

* fit a line through the five points
let fmean = mean(freq)
let pmean = mean(phase)
let slope = mean((freq-fmean)*(phase-pmean))/mean((freq-fmean)*(freq-fmean))
let sens_mrad_per_mhz = slope*1e9
let idd_bridge_ua = bridge_supply*1e6
let idd_modulator_ua = modulator_supply*1e6
echo "f0_mhz = $&f0_mhz"
echo "sens_mrad_per_mhz = $&sens_mrad_per_mhz"
echo "idd_bridge_ua = $&idd_bridge_ua"
echo "idd_modulator_ua = $&idd_modulator_ua"
.endc

.end
