DCO gain, swing and supply current at mid band

.include integration.spice
.include dco_fixture.spice

.control
set num_threads=1
save tank_p tank_n vcc_dco vdd_dco vccdco#branch vdddco#branch
compose banks values 32 32 32 31 33
compose fines values 256 192 320 256 256
let frequencies = vector(5)
let index = 0
while index < 5
  let bank_code = banks[index]
  let fine_code = fines[index]
  alterparam bank = $&bank_code
  alterparam fine = $&fine_code
  reset
  tran 4p 10.5n 0 4p

  * measure the period over forty cycles after 0.6 ns of settling
  let tank = v(tank_p) - v(tank_n)
  let first_edge = -1
  let last_edge = -1
  meas tran first_edge when tank=0 rise=1 td=0.6n
  meas tran last_edge when tank=0 rise=41 td=0.6n
  if first_edge > 0 and last_edge > first_edge
    let frequency = 40 / (last_edge - first_edge)
    set result = "$&frequency"
    echo bank $&bank_code fine $&fine_code: $result Hz
  else
    echo bank $&bank_code fine $&fine_code: no oscillation found
    quit 1
  end

  * read the swing and the supply current at the centre code
  if index = 0
    meas tran tank_top max v(tank_p) from=2n to=10.5n
    meas tran tank_bottom min v(tank_p) from=2n to=10.5n
    meas tran difference_top max tank from=2n to=10.5n
    meas tran difference_bottom min tank from=2n to=10.5n
    meas tran vcc_current avg i(vccdco) from=2n to=10.5n
    meas tran vdd_current avg i(vdddco) from=2n to=10.5n
    let swing = (tank_top - tank_bottom) / 2
    let swing_differential = difference_top - difference_bottom
    set swing_text = "$&swing"
    set differential_text = "$&swing_differential"
    set vcc_text = "$&vcc_current"
    set vdd_text = "$&vdd_current"
    let vcc_level = v(vcc_dco)[0]
    let vdd_level = v(vdd_dco)[0]
    set vcc_level_text = "$&vcc_level"
    set vdd_level_text = "$&vdd_level"
  end
  destroy all
  setplot const
  let frequencies[index] = $result
  let index = index + 1
end

* print the figures
let frequency_ghz = frequencies[0] / 1e9
let fine_step_khz = (frequencies[2] - frequencies[1]) / 128 / 1e3
let fine_step_ppm = (frequencies[2] - frequencies[1]) / 128 / frequencies[0] * 1e6
let bank_step_mhz = (frequencies[4] - frequencies[3]) / 2 / 1e6
let bank_step_pct = (frequencies[4] - frequencies[3]) / 2 / frequencies[0] * 100
let swing_v = $swing_text
let swing_vppd = $differential_text
let vcc_ma = -1e3 * $vcc_text
let vdd_ua = -1e6 * $vdd_text
let power_mw = vcc_ma * $vcc_level_text + vdd_ua * $vdd_level_text / 1e3
print frequency_ghz
print fine_step_khz
print fine_step_ppm
print bank_step_mhz
print bank_step_pct
print swing_v
print swing_vppd
print vcc_ma
print vdd_ua
print power_mw
.endc

.end
