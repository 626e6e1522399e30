* CML to CMOS converter

.subckt cml_to_cmos in_p in_n out vdd gnd

* make the tail reference
XRref vdd nref gnd rppd w=0.5u l=24u                          ; 12.6 k, about 50 uA
XMref nref nref gnd gnd sg13_lv_nmos w=2u l=0.5u               ; long channel for mirror accuracy

* set the input common mode
XRia vdd icm gnd rhigh w=0.5u l=4.45u                         ; 15 k
XRib icm gnd gnd rhigh w=0.5u l=15.5u                         ; 45 k, icm at 3/4 of vdd

* couple in the CML swing
XCip in_p gp cap_cmim w=7.3u l=7.3u                           ; 80 fF, passes three quarters of the divider swing
XCin in_n gn cap_cmim w=7.3u l=7.3u
XRgp icm gp gnd rhigh w=0.5u l=6.3u                           ; 20 k, 2 ns time constant
XRgn icm gn gnd rhigh w=0.5u l=6.3u

* amplify the divider swing
* Self-biased inverters run near threshold at the slow corner and -40 C and cannot follow the 0.35 V divider
* swing at 2.4 GHz, so this pair first doubles it.
XRlp vdd pn gnd rppd w=0.5u l=8u                              ; 4.3 k, 0.4 V per side at full switch
XRln vdd pp gnd rppd w=0.5u l=8u
XMpa pn gp tail gnd sg13_lv_nmos w=8u l=0.13u                  ; 1.3 mS at about 100 uA
XMpb pp gn tail gnd sg13_lv_nmos w=8u l=0.13u
XMtail tail nref gnd gnd sg13_lv_nmos w=8u l=0.5u              ; 200 uA, four times the reference

* couple into the inverters
XCap pp ap cap_cmim w=5.8u l=5.8u                             ; 50 fF
XCan pn an cap_cmim w=5.8u l=5.8u

* bias the input inverters at their threshold
XMap1 bp ap vdd vdd sg13_lv_pmos w=2u l=0.13u                  ; twice the NMOS width for a mid-rail threshold
XMap2 bp ap gnd gnd sg13_lv_nmos w=1u l=0.13u
XMan1 bn an vdd vdd sg13_lv_pmos w=2u l=0.13u
XMan2 bn an gnd gnd sg13_lv_nmos w=1u l=0.13u
XRfp bp ap gnd rhigh w=0.5u l=35.7u                           ; 100 k, low corner far below 2.4 GHz
XRfn bn an gnd rhigh w=0.5u l=35.7u

* square up both sides
XMbp1 cp bp vdd vdd sg13_lv_pmos w=2u l=0.13u
XMbp2 cp bp gnd gnd sg13_lv_nmos w=1u l=0.13u
XMbn1 cn bn vdd vdd sg13_lv_pmos w=2u l=0.13u
XMbn2 cn bn gnd gnd sg13_lv_nmos w=1u l=0.13u

* hold the sides complementary
XMxp1 cn cp vdd vdd sg13_lv_pmos w=0.7u l=0.13u                ; a third of the main stage, corrects skew without latching
XMxp2 cn cp gnd gnd sg13_lv_nmos w=0.35u l=0.13u
XMxn1 cp cn vdd vdd sg13_lv_pmos w=0.7u l=0.13u
XMxn2 cp cn gnd gnd sg13_lv_nmos w=0.35u l=0.13u

* drive the output
XMdp1 dp cp vdd vdd sg13_lv_pmos w=2u l=0.13u
XMdp2 dp cp gnd gnd sg13_lv_nmos w=1u l=0.13u
XMop1 out dp vdd vdd sg13_lv_pmos w=4u l=0.13u                 ; drives the TSPC clock input and its wire
XMop2 out dp gnd gnd sg13_lv_nmos w=2u l=0.13u

* load the other side alike
XMdn1 dn cn vdd vdd sg13_lv_pmos w=2u l=0.13u
XMdn2 dn cn gnd gnd sg13_lv_nmos w=1u l=0.13u
XMon1 dummy dn vdd vdd sg13_lv_pmos w=4u l=0.13u
XMon2 dummy dn gnd gnd sg13_lv_nmos w=2u l=0.13u
XCdummy dummy gnd cparasitic c=10f                            ; about the TSPC clock input

.ends cml_to_cmos
