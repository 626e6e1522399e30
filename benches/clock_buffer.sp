Clock buffer swing and edges at the ADC load

.include integration.spice
.include adc_load.spice

* supplies
Vcc vcc 0 {vcc}
Vbias vcc_bias 0 {vcc}

* bias current, about 200 uA into the reference at tt
XRbias vcc_bias ibias 0 rppd w=0.5u l=14.4u

* tank stand-in, 0.7 V peak per side around vcc behind 50 ohm
Vinp srcp 0 dc {vcc} ac 1 sin({vcc} 0.7 4.8g 0 0 0)
Vinn srcn 0 dc {vcc} ac 1 180 sin({vcc} 0.7 4.8g 0 0 180)
XRinp srcp inp 0 rppd w=10u l=1.65u
XRinn srcn inn 0 rppd w=10u l=1.65u

* buffer into the ADC sampling network
Xbuf inp inn outp outn ibias vcc 0 clock_buffer
Xadc outp outn 0 adc_load

.control
set num_threads=1

* input capacitance seen by the tank
echo clock_buffer: small-signal input at 4.8 GHz
ac lin 1 4.8g 4.8g
let cin_ff = 1e15*imag(-i(vinp)/v(inp))/(2*pi*4.8e9)
print cin_ff

echo clock_buffer: transient, 6 ns
tran 1p 6n 0 1p

* clock across the sampling capacitors
let sample = v(xadc.sp)-v(xadc.sn)
meas tran top max sample from=4n to=6n
meas tran bottom min sample from=4n to=6n
let swing_vppd = top-bottom
print swing_vppd

* 20-80 % edges of one period after the coupling has settled
let low_level = bottom+0.2*swing_vppd
let high_level = bottom+0.8*swing_vppd
meas tran rise_start when sample=$&low_level rise=1 td=4n
meas tran rise_end when sample=$&high_level rise=1 td=$&rise_start
meas tran fall_start when sample=$&high_level fall=1 td=4n
meas tran fall_end when sample=$&low_level fall=1 td=$&fall_start
let rise_ps = 1e12*(rise_end-rise_start)
let fall_ps = 1e12*(fall_end-fall_start)
print rise_ps fall_ps

* supply and bias currents
meas tran icc avg i(vcc) from=4n to=6n
meas tran bias_current avg i(vbias) from=4n to=6n
let icc_ma = -1e3*icc
let ibias_ua = -1e6*bias_current
let power_mw = (icc_ma+ibias_ua/1e3)*v(vcc)[0]
print icc_ma ibias_ua power_mw
.endc

.end
