* ADC sampling network

.subckt adc_load in_p in_n gnd

* clock route, 200 um of upper metal
XWp in_p gnd cparasitic c=30f                                 ; estimate, 0.15 fF/um over substrate
XWn in_n gnd cparasitic c=30f

* sampling network
XRp in_p sp gnd rppd w=10u l=0.5u                             ; 20 ohm
XRn in_n sn gnd rppd w=10u l=0.5u
XCp sp gnd cap_cmim w=14.1u l=14.1u                           ; 300 fF
XCn sn gnd cap_cmim w=14.1u l=14.1u

.ends adc_load
