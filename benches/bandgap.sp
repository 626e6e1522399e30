Bandgap bias currents and settling after enable

.include integration.spice

.param edge=100p

* supplies, the kit logic apart
VDD vdd 0 {vdd}
VCC vcc 0 {vcc}
VDDL vddl 0 {vdd}

* raise enable at 1 us through a kit buffer
VENABLE senable 0 PULSE(0 {vdd} 1u {edge} {edge} 20u 40u)
XBENABLE enable senable vddl 0 sg13g2_buf_1

* load each output with the diode input of an HBT block
XBG enable pin_dco pin_div pin_buf vcc vdd 0 bandgap
VSENSE_DCO pin_dco diode_dco 0
VSENSE_DIV pin_div diode_div 0
VSENSE_BUF pin_buf diode_buf 0
XQDCO diode_dco diode_dco 0 0 npn13G2
XQDIV diode_div diode_div 0 0 npn13G2
XQBUF diode_buf diode_buf 0 0 npn13G2

.control
set num_threads=1
tran 2n 9u
linearize i(VSENSE_DCO) i(VSENSE_DIV) i(VSENSE_BUF) i(VDD) i(VCC) v(enable) v(vdd) v(vcc)

* average the currents over the last microsecond
let late = time ge 8u
let ibias_dco_ua = 1e6*mean(i(VSENSE_DCO)*late)/mean(late)
let ibias_div_ua = 1e6*mean(i(VSENSE_DIV)*late)/mean(late)
let ibias_buf_ua = 1e6*mean(i(VSENSE_BUF)*late)/mean(late)
let ivdd_ua = -1e6*mean(i(VDD)*late)/mean(late)
let ivcc_ua = -1e6*mean(i(VCC)*late)/mean(late)
let power_mw = (ivdd_ua*v(vdd)[0] + ivcc_ua*v(vcc)[0])/1000
echo "ibias_dco_ua = $&ibias_dco_ua"
echo "ibias_div_ua = $&ibias_div_ua"
echo "ibias_buf_ua = $&ibias_buf_ua"
echo "ivdd_ua = $&ivdd_ua"
echo "ivcc_ua = $&ivcc_ua"
echo "power_mw = $&power_mw"

* average the off-state currents before enable
let early = time lt 0.9u
let ioff_ua = 1e6*mean((i(VSENSE_DCO) + i(VSENSE_DIV) + i(VSENSE_BUF))*early)/mean(early)
let ivdd_off_ua = -1e6*mean(i(VDD)*early)/mean(early)
let ivcc_off_ua = -1e6*mean(i(VCC)*early)/mean(early)
echo "ioff_ua = $&ioff_ua"
echo "ivdd_off_ua = $&ivdd_off_ua"
echo "ivcc_off_ua = $&ivcc_off_ua"

* find the last time any output is outside 1 % of its final value
let start = vecmin(time + 1*(v(enable) lt v(vdd)[0]/2))
let out_dco = abs(1e6*i(VSENSE_DCO)/ibias_dco_ua - 1) gt 0.01
let out_div = abs(1e6*i(VSENSE_DIV)/ibias_div_ua - 1) gt 0.01
let out_buf = abs(1e6*i(VSENSE_BUF)/ibias_buf_ua - 1) gt 0.01
let outside = (out_dco + out_div + out_buf) gt 0
let settle_us = 1e6*(vecmax(time*outside) - start)
echo "settle_us = $&settle_us"
.endc

.end
