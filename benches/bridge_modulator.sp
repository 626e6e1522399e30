Bridge modulator bitstream against drive frequency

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

* load the modulator with the decimator's input flop
* The flop samples in the middle of the cycle, away from the clk edge on which the bit changes.
XBRIDGE drive out_p out_n vddb 0 wien_bridge
XMOD out_p out_n phase0 phase1 clk bit vddm 0 bridge_modulator
XCLKB clk_b clk vddl 0 sg13g2_inv_1
XFLOP bit_q bit_qn clk_b bit vddl vddl 0 sg13g2_dfrbp_1

.control
set num_threads=1
let settle = 32
let counted = 256
let means = vector(3)
let count = 0
let short = 0
let bridge_supply = 0
let modulator_supply = 0

* run -1 %, 0 and +1 % of 9.375 MHz
foreach scale 0.99 1.01 1.00
  let fd = 9.375e6*$scale
  alterparam fdrive = $&fd
  reset
  let tper = 1/fd
  let tstep = tper/64
  let tstop = (const.settle + const.counted)*tper
  tran $&tstep $&tstop
  linearize v(bit) i(VDDB) i(VDDM)
  let reached = time[length(time)-1]
  if reached lt 0.999*tstop
    echo "error: run stopped at $&reached s"
    let const.short = const.short + 1
  end
  echo "drive at $scale of 9.375 MHz, $&const.counted bits after $&const.settle"

  * sample each bit in the middle of its cycle
  let ones = 0
  let k = 0
  while k lt const.counted
    let position = floor(((k + const.settle) + 0.5)*64 + 0.5)
    let level = v(bit)[position] gt 0.6
    let ones = ones + level
    if $scale eq 1.00
      if k eq 0
        echo $&level > bits.txt
      else
        echo $&level >> bits.txt
      end
    end
    let k = k + 1
  end
  if $scale eq 1.00
    let const.bridge_supply = -mean(i(VDDB))
    let const.modulator_supply = -mean(i(VDDM))
  end
  let const.means[const.count] = ones/const.counted
  let const.count = const.count + 1
end
setplot const

* report the means only if every run reached its end
if short gt 0
  quit 1
end
let mean_at_m1pct = means[0]
let mean_at_p1pct = means[1]
let mean_at_0 = means[2]
let slope_per_unit = (mean_at_p1pct - mean_at_m1pct)/0.02
echo "mean_at_m1pct = $&mean_at_m1pct"
echo "mean_at_0 = $&mean_at_0"
echo "mean_at_p1pct = $&mean_at_p1pct"
echo "slope_per_unit = $&slope_per_unit"
let idd_bridge_ua = bridge_supply*1e6
let idd_modulator_ua = modulator_supply*1e6
echo "bits_written = $&counted"
echo "idd_bridge_ua = $&idd_bridge_ua"
echo "idd_modulator_ua = $&idd_modulator_ua"
.endc

.end
