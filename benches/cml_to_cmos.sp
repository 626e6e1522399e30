CML to CMOS duty cycle at 2.4 GHz

.include integration.spice

* supplies
Vcc vcc 0 {vcc}
Vbias vcc_bias 0 {vcc}
Vdd_conv vdd_conv 0 {vdd}

* Power the TSPC divider up after the operating point, which its dynamic stages leave undefined
Vdd_tspc vdd_tspc 0 pwl(0 0 1n {vdd})

* divider bias, about 200 uA at tt
XRbias vcc_bias ibias 0 rppd w=0.5u l=12.7u

* tank stand-in, 0.7 V peak per side around vcc behind 50 ohm
Vinp srcp 0 sin({vcc} 0.7 4.8g 0 0 0)
Vinn srcn 0 sin({vcc} 0.7 4.8g 0 0 180)
XRinp srcp inp 0 rppd w=10u l=1.65u
XRinn srcn inn 0 rppd w=10u l=1.65u

* divider, converter and the TSPC divider it clocks
Xdiv inp inn divp divn ibias vcc 0 cml_divider
Xconv divp divn clk vdd_conv 0 cml_to_cmos
Xtspc clk 0 0 clk_div timeout vdd_tspc 0 tspc_divider

.control
set num_threads=1

echo cml_to_cmos: transient, 20 ns
tran 2p 20n 0 2p

* Measure after 10 ns, once the couplings have settled and the TSPC divider runs
let half = v(vdd_conv)[0] / 2
meas tran first_rise when v(clk)=$&half rise=1 td=10n
meas tran last_rise when v(clk)=$&half rise=17 td=10n
let high = v(clk) gt half
meas tran high_share avg high from=$&first_rise to=$&last_rise
let duty_pct = 100*high_share
let f_clk_ghz = 16/(last_rise-first_rise)/1e9
print duty_pct f_clk_ghz

* levels and supply current
meas tran top max v(clk) from=$&first_rise to=$&last_rise
meas tran bottom min v(clk) from=$&first_rise to=$&last_rise
meas tran idd_conv avg i(vdd_conv) from=$&first_rise to=$&last_rise
let idd_ua = -1e6*idd_conv
print idd_ua
.endc

.end
