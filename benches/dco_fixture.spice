* DCO with its loads

.include adc_load.spice

* derive the pin levels from the codes
.param bank=0 fine=0
.param bank5_level={vdd*(floor(bank/32)-2*floor(bank/64))}
.param bank4_level={vdd*(floor(bank/16)-2*floor(bank/32))}
.param bank3_level={vdd*(floor(bank/8)-2*floor(bank/16))}
.param bank2_level={vdd*(floor(bank/4)-2*floor(bank/8))}
.param bank1_level={vdd*(floor(bank/2)-2*floor(bank/4))}
.param bank0_level={vdd*(floor(bank/1)-2*floor(bank/2))}
.param fine8_level={vdd*(floor(fine/256)-2*floor(fine/512))}
.param fine7_level={vdd*(floor(fine/128)-2*floor(fine/256))}
.param fine6_level={vdd*(floor(fine/64)-2*floor(fine/128))}
.param fine5_level={vdd*(floor(fine/32)-2*floor(fine/64))}
.param fine4_level={vdd*(floor(fine/16)-2*floor(fine/32))}
.param fine3_level={vdd*(floor(fine/8)-2*floor(fine/16))}
.param fine2_level={vdd*(floor(fine/4)-2*floor(fine/8))}
.param fine1_level={vdd*(floor(fine/2)-2*floor(fine/4))}
.param fine0_level={vdd*(floor(fine/1)-2*floor(fine/2))}

* power the core and its coil from their own sources
Vcc vcc 0 {vcc}
Vdd vdd 0 {vdd}
Vccdco vcc_dco 0 {vcc}
Vdddco vdd_dco 0 {vdd}

* feed about 200 uA into the core's reference diode
XRbias vcc ibias 0 rppd w=1u l=26u

* place the coil and the core
Xcoil tank_p tank_n vcc_dco 0 coil q=12
Xdco tank_p tank_n bank5 bank4 bank3 bank2 bank1 bank0
+ fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 ibias vcc_dco vdd_dco 0 dco_core

* hold the code pins through 1 k of source resistance
Vbank5 bank5_source 0 {bank5_level}
XRbank5 bank5_source bank5 0 rppd w=1u l=3.6u
Vbank4 bank4_source 0 {bank4_level}
XRbank4 bank4_source bank4 0 rppd w=1u l=3.6u
Vbank3 bank3_source 0 {bank3_level}
XRbank3 bank3_source bank3 0 rppd w=1u l=3.6u
Vbank2 bank2_source 0 {bank2_level}
XRbank2 bank2_source bank2 0 rppd w=1u l=3.6u
Vbank1 bank1_source 0 {bank1_level}
XRbank1 bank1_source bank1 0 rppd w=1u l=3.6u
Vbank0 bank0_source 0 {bank0_level}
XRbank0 bank0_source bank0 0 rppd w=1u l=3.6u
Vfine8 fine8_source 0 {fine8_level}
XRfine8 fine8_source fine8 0 rppd w=1u l=3.6u
Vfine7 fine7_source 0 {fine7_level}
XRfine7 fine7_source fine7 0 rppd w=1u l=3.6u
Vfine6 fine6_source 0 {fine6_level}
XRfine6 fine6_source fine6 0 rppd w=1u l=3.6u
Vfine5 fine5_source 0 {fine5_level}
XRfine5 fine5_source fine5 0 rppd w=1u l=3.6u
Vfine4 fine4_source 0 {fine4_level}
XRfine4 fine4_source fine4 0 rppd w=1u l=3.6u
Vfine3 fine3_source 0 {fine3_level}
XRfine3 fine3_source fine3 0 rppd w=1u l=3.6u
Vfine2 fine2_source 0 {fine2_level}
XRfine2 fine2_source fine2 0 rppd w=1u l=3.6u
Vfine1 fine1_source 0 {fine1_level}
XRfine1 fine1_source fine1 0 rppd w=1u l=3.6u
Vfine0 fine0_source 0 {fine0_level}
XRfine0 fine0_source fine0 0 rppd w=1u l=3.6u

* load the tank with the divider, its converter, and an inverter and wire for the TSPC clock input
XRdividerbias vcc divider_bias 0 rppd w=0.5u l=12.7u
Xdivider tank_p tank_n divider_p divider_n divider_bias vcc 0 cml_divider
Xconverter divider_p divider_n divided vdd 0 cml_to_cmos
Xtspc tspc_clock divided vdd 0 sg13g2_inv_2
Xclockwire divided 0 cparasitic c=5f

* load the tank with the buffer and the ADC sampling network
XRbufferbias vcc buffer_bias 0 rppd w=0.5u l=14.4u
Xbuffer tank_p tank_n clock_p clock_n buffer_bias vcc 0 clock_buffer
Xadc clock_p clock_n 0 adc_load

* add the routes from the tank to the divider and the buffer
XWiredividerp tank_p 0 cparasitic c=10f
XWiredividern tank_n 0 cparasitic c=10f
XWirebufferp tank_p 0 cparasitic c=10f
XWirebuffern tank_n 0 cparasitic c=10f

* Start with 60 mV across the tank so the coil already carries a circulating current at t=0
.ic v(tank_p)={vcc+0.03} v(tank_n)={vcc-0.03}
