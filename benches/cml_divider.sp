CML divider toggling at 4.2, 4.8 and 6 GHz

.include integration.spice

* supplies, one vcc source per divider to read its current
Vcc42 vcc42 0 {vcc}
Vcc48 vcc48 0 {vcc}
Vcc60 vcc60 0 {vcc}
Vbias vcc_bias 0 {vcc}
Vbias48 vcc_bias48 0 {vcc}
Vdd vdd 0 {vdd}

* bias currents, about 200 uA into each reference at tt
XRbias42 vcc_bias ibias42 0 rppd w=0.5u l=12.7u
XRbias48 vcc_bias48 ibias48 0 rppd w=0.5u l=12.7u
XRbias60 vcc_bias ibias60 0 rppd w=0.5u l=12.7u

* tank stand-ins, 0.7 V peak per side around vcc behind 50 ohm
Vin42p src42p 0 sin({vcc} 0.7 4.2g 0 0 0)
Vin42n src42n 0 sin({vcc} 0.7 4.2g 0 0 180)
Vin48p src48p 0 dc {vcc} ac 1 sin({vcc} 0.7 4.8g 0 0 0)
Vin48n src48n 0 dc {vcc} ac 1 180 sin({vcc} 0.7 4.8g 0 0 180)
Vin60p src60p 0 sin({vcc} 0.7 6g 0 0 0)
Vin60n src60n 0 sin({vcc} 0.7 6g 0 0 180)
XRin42p src42p in42p 0 rppd w=10u l=1.65u
XRin42n src42n in42n 0 rppd w=10u l=1.65u
XRin48p src48p in48p 0 rppd w=10u l=1.65u
XRin48n src48n in48n 0 rppd w=10u l=1.65u
XRin60p src60p in60p 0 rppd w=10u l=1.65u
XRin60n src60n in60n 0 rppd w=10u l=1.65u

* dividers
Xdiv42 in42p in42n out42p out42n ibias42 vcc42 0 cml_divider
Xdiv48 in48p in48n out48p out48n ibias48 vcc48 0 cml_divider
Xdiv60 in60p in60n out60p out60n ibias60 vcc60 0 cml_divider

* next stage, with an inverter and wire standing in for the TSPC clock input
Xconv42 out42p out42n clk42 vdd 0 cml_to_cmos
Xconv48 out48p out48n clk48 vdd 0 cml_to_cmos
Xconv60 out60p out60n clk60 vdd 0 cml_to_cmos
Xtspc42 tspc42 clk42 vdd 0 sg13g2_inv_2
Xtspc48 tspc48 clk48 vdd 0 sg13g2_inv_2
Xtspc60 tspc60 clk60 vdd 0 sg13g2_inv_2
Xwire42 clk42 0 cparasitic c=5f
Xwire48 clk48 0 cparasitic c=5f
Xwire60 clk60 0 cparasitic c=5f

.control
set num_threads=1

* input capacitance seen by the tank
echo cml_divider: small-signal input at 4.8 GHz
ac lin 1 4.8g 4.8g
let cin_ff = 1e15*imag(-i(vin48p)/v(in48p))/(2*pi*4.8e9)
print cin_ff

* toggle from the tank stand-ins
echo cml_divider: transient, 9 ns
tran 2p 9n 0 2p
let d42 = v(out42p)-v(out42n)
let d48 = v(out48p)-v(out48n)
let d60 = v(out60p)-v(out60n)

* count eight output periods after the coupling has settled
meas tran a42 when d42=0 rise=1 td=4n
meas tran b42 when d42=0 rise=9 td=4n
meas tran a48 when d48=0 rise=1 td=4n
meas tran b48 when d48=0 rise=9 td=4n
meas tran a60 when d60=0 rise=1 td=4n
meas tran b60 when d60=0 rise=9 td=4n
let f_out_ratio_4g2 = 8/((b42-a42)*4.2e9)
let f_out_ratio_4g8 = 8/((b48-a48)*4.8e9)
let f_out_ratio_6g0 = 8/((b60-a60)*6.0e9)
print f_out_ratio_4g2 f_out_ratio_4g8 f_out_ratio_6g0

* differential output swing
meas tran hi42 max d42 from=4n to=9n
meas tran lo42 min d42 from=4n to=9n
meas tran hi48 max d48 from=4n to=9n
meas tran lo48 min d48 from=4n to=9n
meas tran hi60 max d60 from=4n to=9n
meas tran lo60 min d60 from=4n to=9n
let swing_vppd_4g2 = hi42-lo42
let swing_vppd_4g8 = hi48-lo48
let swing_vppd_6g0 = hi60-lo60
print swing_vppd_4g2 swing_vppd_4g8 swing_vppd_6g0

* supply and bias currents of the 4.8 GHz divider
meas tran icc48 avg i(vcc48) from=4n to=9n
meas tran ib48 avg i(vbias48) from=4n to=9n
let icc_ma = -1e3*icc48
let ibias_ua = -1e6*ib48
print icc_ma ibias_ua
.endc

.end
