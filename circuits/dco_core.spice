* DCO core

.subckt dco_core tank_p tank_n bank5 bank4 bank3 bank2 bank1 bank0
+ fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 ibias vcc vdd gnd

* bias reference and tail
* The reference is degenerated with rsil and the tail with rppd, so the tail rises about 20 % from 27 C to 125 C
* and falls 15 % at -40 C. This follows the coil loss and keeps the swing within the npn limits at every corner.
XQreference ibias ibias reference_emitter gnd npn13G2 Nx=1   ; 200 uA from the bandgap
XRreference reference_emitter gnd gnd rsil w=0.5u l=90u     ; 1.23 k, 0.25 V at 27 C
XRfilter ibias tail_base gnd rppd w=1u l=1.67u              ; 500 ohm
XCfilter tail_base gnd cap_cmim w=36.5u l=36.5u             ; 2 pF, 160 MHz corner
XQtail common_emitter tail_base tail_emitter gnd npn13G2 Nx=10 m=3   ; 30 units, same density as the reference
XRtail tail_emitter gnd gnd rppd w=1u l=4.6u m=30           ; 42 ohm, 5.6 mA from 200 uA at 27 C

* pair base level
XQlevel vcc vcc level gnd npn13G2 Nx=1
XRshift level pair_bias gnd rppd w=1u l=2.65u              ; 750 ohm, 0.15 V below the pair collectors
XRsinkload pair_bias sink_collector gnd rppd w=1u l=2.65u  ; keeps the sink below 1.6 V Vce at fast
XQsink sink_collector tail_base sink_emitter gnd npn13G2 Nx=1
XRsink sink_emitter gnd gnd rsil w=0.5u l=90u
XCbias pair_bias gnd cap_cmim w=25.8u l=25.8u              ; 1 pF

* cascodes
* The cascode bases take about a third of their own tank swing, so the cascode and the pair device below it
* share the stack from the tank peak to the common emitter and each stays below 1.6 V Vce.
XQcascodep tank_p cascode_base_p collector_p gnd npn13G2 Nx=10   ; 6 mA peak
XQcascoden tank_n cascode_base_n collector_n gnd npn13G2 Nx=10
XCbootp tank_p cascode_base_p cap_cmim w=4u l=4u           ; 25 fF
XCbootn tank_n cascode_base_n cap_cmim w=4u l=4u
XCholdp cascode_base_p vcc cap_cmim w=8.1u l=8.1u          ; 100 fF
XCholdn cascode_base_n vcc cap_cmim w=8.1u l=8.1u
XRcascodep vcc cascode_base_p gnd rppd w=0.5u l=3.6u       ; 2 k
XRcascoden vcc cascode_base_n gnd rppd w=0.5u l=3.6u

* cross-coupled pair
XQpairp collector_p base_p common_emitter gnd npn13G2 Nx=6   ; 6 mA peak within the knee current
XQpairn collector_n base_n common_emitter gnd npn13G2 Nx=6
XCcrossp tank_n base_p cap_cmim w=6.7u l=6.7u              ; 68 fF, about 0.6 of the tank swing at the base
XCcrossn tank_p base_n cap_cmim w=6.7u l=6.7u
XRbasep pair_bias base_p gnd rppd w=0.5u l=3.6u            ; 2 k
XRbasen pair_bias base_n gnd rppd w=0.5u l=3.6u

* coarse bank
* An open switch has its drain and source held at vdd/2 by the divider, so the tank swing coupled through the
* capacitors neither turns it on nor pushes a terminal past 1.6 V. A closed switch has both at 0 V.
XMbank5n bank5_gate bank5 gnd gnd sg13_lv_nmos w=1u l=0.13u
XMbank5p bank5_gate bank5 vdd vdd sg13_lv_pmos w=2u l=0.13u
XRtop5 bank5 bank5_bias gnd rhigh w=0.5u l=15.4u              ; 50 k
XRbottom5 bank5_bias gnd gnd rhigh w=0.5u l=15.4u
XCbank5p tank_p bank5_p cap_cmim w=3.7u l=3.7u m=32       ; 21 fF a unit, 0.33 % a code at 4.8 GHz
XCbank5n tank_n bank5_n cap_cmim w=3.7u l=3.7u m=32
XMswitch5 bank5_p bank5_gate bank5_n gnd sg13_lv_nmos w=6u l=0.13u ng=2 m=32   ; Q about 30 when closed
XRbank5p bank5_bias bank5_p gnd rhigh w=0.5u l=93u m=32        ; 300 k a unit
XRbank5n bank5_bias bank5_n gnd rhigh w=0.5u l=93u m=32

XMbank4n bank4_gate bank4 gnd gnd sg13_lv_nmos w=1u l=0.13u
XMbank4p bank4_gate bank4 vdd vdd sg13_lv_pmos w=2u l=0.13u
XRtop4 bank4 bank4_bias gnd rhigh w=0.5u l=15.4u
XRbottom4 bank4_bias gnd gnd rhigh w=0.5u l=15.4u
XCbank4p tank_p bank4_p cap_cmim w=3.7u l=3.7u m=16
XCbank4n tank_n bank4_n cap_cmim w=3.7u l=3.7u m=16
XMswitch4 bank4_p bank4_gate bank4_n gnd sg13_lv_nmos w=6u l=0.13u ng=2 m=16
XRbank4p bank4_bias bank4_p gnd rhigh w=0.5u l=93u m=16
XRbank4n bank4_bias bank4_n gnd rhigh w=0.5u l=93u m=16

XMbank3n bank3_gate bank3 gnd gnd sg13_lv_nmos w=1u l=0.13u
XMbank3p bank3_gate bank3 vdd vdd sg13_lv_pmos w=2u l=0.13u
XRtop3 bank3 bank3_bias gnd rhigh w=0.5u l=15.4u
XRbottom3 bank3_bias gnd gnd rhigh w=0.5u l=15.4u
XCbank3p tank_p bank3_p cap_cmim w=3.7u l=3.7u m=8
XCbank3n tank_n bank3_n cap_cmim w=3.7u l=3.7u m=8
XMswitch3 bank3_p bank3_gate bank3_n gnd sg13_lv_nmos w=6u l=0.13u ng=2 m=8
XRbank3p bank3_bias bank3_p gnd rhigh w=0.5u l=93u m=8
XRbank3n bank3_bias bank3_n gnd rhigh w=0.5u l=93u m=8

XMbank2n bank2_gate bank2 gnd gnd sg13_lv_nmos w=1u l=0.13u
XMbank2p bank2_gate bank2 vdd vdd sg13_lv_pmos w=2u l=0.13u
XRtop2 bank2 bank2_bias gnd rhigh w=0.5u l=15.4u
XRbottom2 bank2_bias gnd gnd rhigh w=0.5u l=15.4u
XCbank2p tank_p bank2_p cap_cmim w=3.7u l=3.7u m=4
XCbank2n tank_n bank2_n cap_cmim w=3.7u l=3.7u m=4
XMswitch2 bank2_p bank2_gate bank2_n gnd sg13_lv_nmos w=6u l=0.13u ng=2 m=4
XRbank2p bank2_bias bank2_p gnd rhigh w=0.5u l=93u m=4
XRbank2n bank2_bias bank2_n gnd rhigh w=0.5u l=93u m=4

XMbank1n bank1_gate bank1 gnd gnd sg13_lv_nmos w=1u l=0.13u
XMbank1p bank1_gate bank1 vdd vdd sg13_lv_pmos w=2u l=0.13u
XRtop1 bank1 bank1_bias gnd rhigh w=0.5u l=15.4u
XRbottom1 bank1_bias gnd gnd rhigh w=0.5u l=15.4u
XCbank1p tank_p bank1_p cap_cmim w=3.7u l=3.7u m=2
XCbank1n tank_n bank1_n cap_cmim w=3.7u l=3.7u m=2
XMswitch1 bank1_p bank1_gate bank1_n gnd sg13_lv_nmos w=6u l=0.13u ng=2 m=2
XRbank1p bank1_bias bank1_p gnd rhigh w=0.5u l=93u m=2
XRbank1n bank1_bias bank1_n gnd rhigh w=0.5u l=93u m=2

XMbank0n bank0_gate bank0 gnd gnd sg13_lv_nmos w=1u l=0.13u
XMbank0p bank0_gate bank0 vdd vdd sg13_lv_pmos w=2u l=0.13u
XRtop0 bank0 bank0_bias gnd rhigh w=0.5u l=15.4u
XRbottom0 bank0_bias gnd gnd rhigh w=0.5u l=15.4u
XCbank0p tank_p bank0_p cap_cmim w=3.7u l=3.7u m=1
XCbank0n tank_n bank0_n cap_cmim w=3.7u l=3.7u m=1
XMswitch0 bank0_p bank0_gate bank0_n gnd sg13_lv_nmos w=6u l=0.13u ng=2 m=1
XRbank0p bank0_bias bank0_p gnd rhigh w=0.5u l=93u m=1
XRbank0n bank0_bias bank0_n gnd rhigh w=0.5u l=93u m=1

* fine bank
* The varactors sit behind a series and a shunt capacitor, which scale the step of one minimum varactor
* down to about 24 ppm. The varactor source and drain face the tank at 0.3 V and the code drives the gate.
* The kit's NQS varactor (rfmode=1) starts a transient with its channel charge out of balance, which kicks an
* on gate about 0.3 V above vdd in the first picosecond. Hold capacitors on the gates of bits 3 to 8 halve the
* kick and keep the gates and their inverters 0.15 V inside 1.6 V. Raising the bias would do the same but weakens
* inversion at ss and cold, where the fine range then falls below two bank steps.
XCseriesp tank_p fine_p cap_cmim w=25.6u l=25.6u          ; 0.98 pF
XCseriesn tank_n fine_n cap_cmim w=25.6u l=25.6u
XCshuntp fine_p gnd cap_cmim w=25.8u l=25.8u              ; 1 pF
XCshuntn fine_n gnd cap_cmim w=25.8u l=25.8u
XRfinetop vdd fine_bias gnd rhigh w=0.5u l=46.5u          ; 150 k over 50 k, vdd/4
XRfinebottom fine_bias gnd gnd rhigh w=0.5u l=15.4u
XRfinep fine_bias fine_p gnd rhigh w=0.5u l=15.4u
XRfinen fine_bias fine_n gnd rhigh w=0.5u l=15.4u
XMfine8n fine8_gate fine8 gnd gnd sg13_lv_nmos w=1u l=0.13u
XMfine8p fine8_gate fine8 vdd vdd sg13_lv_pmos w=2u l=0.13u
XMvaractor8p fine_p fine8_gate fine_p gnd sg13_lv_nmos w=0.15u l=0.13u rfmode=1 m=256   ; minimum device a unit
XMvaractor8n fine_n fine8_gate fine_n gnd sg13_lv_nmos w=0.15u l=0.13u rfmode=1 m=256
XCgate8 fine8_gate gnd cap_cmim w=10.3u l=10.3u            ; 160 fF, about the gate capacitance of its 512 units

XMfine7n fine7_gate fine7 gnd gnd sg13_lv_nmos w=1u l=0.13u
XMfine7p fine7_gate fine7 vdd vdd sg13_lv_pmos w=2u l=0.13u
XMvaractor7p fine_p fine7_gate fine_p gnd sg13_lv_nmos w=0.15u l=0.13u rfmode=1 m=128
XMvaractor7n fine_n fine7_gate fine_n gnd sg13_lv_nmos w=0.15u l=0.13u rfmode=1 m=128
XCgate7 fine7_gate gnd cap_cmim w=7.25u l=7.25u            ; 80 fF, scaled with its varactors

XMfine6n fine6_gate fine6 gnd gnd sg13_lv_nmos w=1u l=0.13u
XMfine6p fine6_gate fine6 vdd vdd sg13_lv_pmos w=2u l=0.13u
XMvaractor6p fine_p fine6_gate fine_p gnd sg13_lv_nmos w=0.15u l=0.13u rfmode=1 m=64
XMvaractor6n fine_n fine6_gate fine_n gnd sg13_lv_nmos w=0.15u l=0.13u rfmode=1 m=64
XCgate6 fine6_gate gnd cap_cmim w=5.1u l=5.1u              ; 40 fF, scaled with its varactors

XMfine5n fine5_gate fine5 gnd gnd sg13_lv_nmos w=1u l=0.13u
XMfine5p fine5_gate fine5 vdd vdd sg13_lv_pmos w=2u l=0.13u
XMvaractor5p fine_p fine5_gate fine_p gnd sg13_lv_nmos w=0.15u l=0.13u rfmode=1 m=32
XMvaractor5n fine_n fine5_gate fine_n gnd sg13_lv_nmos w=0.15u l=0.13u rfmode=1 m=32
XCgate5 fine5_gate gnd cap_cmim w=3.6u l=3.6u              ; 20 fF, scaled with its varactors

XMfine4n fine4_gate fine4 gnd gnd sg13_lv_nmos w=1u l=0.13u
XMfine4p fine4_gate fine4 vdd vdd sg13_lv_pmos w=2u l=0.13u
XMvaractor4p fine_p fine4_gate fine_p gnd sg13_lv_nmos w=0.15u l=0.13u rfmode=1 m=16
XMvaractor4n fine_n fine4_gate fine_n gnd sg13_lv_nmos w=0.15u l=0.13u rfmode=1 m=16
XCgate4 fine4_gate gnd cap_cmim w=2.55u l=2.55u            ; 10 fF, scaled with its varactors

XMfine3n fine3_gate fine3 gnd gnd sg13_lv_nmos w=1u l=0.13u
XMfine3p fine3_gate fine3 vdd vdd sg13_lv_pmos w=2u l=0.13u
XMvaractor3p fine_p fine3_gate fine_p gnd sg13_lv_nmos w=0.15u l=0.13u rfmode=1 m=8
XMvaractor3n fine_n fine3_gate fine_n gnd sg13_lv_nmos w=0.15u l=0.13u rfmode=1 m=8
XCgate3 fine3_gate gnd cap_cmim w=1.77u l=1.77u            ; 5 fF, bits 0 to 2 rely on their inverter drains

XMfine2n fine2_gate fine2 gnd gnd sg13_lv_nmos w=1u l=0.13u
XMfine2p fine2_gate fine2 vdd vdd sg13_lv_pmos w=2u l=0.13u
XMvaractor2p fine_p fine2_gate fine_p gnd sg13_lv_nmos w=0.15u l=0.13u rfmode=1 m=4
XMvaractor2n fine_n fine2_gate fine_n gnd sg13_lv_nmos w=0.15u l=0.13u rfmode=1 m=4

XMfine1n fine1_gate fine1 gnd gnd sg13_lv_nmos w=1u l=0.13u
XMfine1p fine1_gate fine1 vdd vdd sg13_lv_pmos w=2u l=0.13u
XMvaractor1p fine_p fine1_gate fine_p gnd sg13_lv_nmos w=0.15u l=0.13u rfmode=1 m=2
XMvaractor1n fine_n fine1_gate fine_n gnd sg13_lv_nmos w=0.15u l=0.13u rfmode=1 m=2

XMfine0n fine0_gate fine0 gnd gnd sg13_lv_nmos w=1u l=0.13u
XMfine0p fine0_gate fine0 vdd vdd sg13_lv_pmos w=2u l=0.13u
XMvaractor0p fine_p fine0_gate fine_p gnd sg13_lv_nmos w=0.15u l=0.13u rfmode=1 m=1
XMvaractor0n fine_n fine0_gate fine_n gnd sg13_lv_nmos w=0.15u l=0.13u rfmode=1 m=1

* fixed tank capacitor
XCtank tank_p tank_n cap_cmim w=15.05u l=15.05u            ; 0.35 pF, centres the corners on 4.8 GHz

* wiring
XWtankp tank_p gnd cparasitic c=20f
XWtankn tank_n gnd cparasitic c=20f
XWfinep fine_p gnd cparasitic c=10f
XWfinen fine_n gnd cparasitic c=10f
XWcollectorp collector_p gnd cparasitic c=5f
XWcollectorn collector_n gnd cparasitic c=5f
XWbasep base_p gnd cparasitic c=3f
XWbasen base_n gnd cparasitic c=3f
XWcommonemitter common_emitter gnd cparasitic c=5f

.ends dco_core
