* Bandgap and bias currents

.subckt bandgap enable ibias_dco ibias_div ibias_buf vcc vdd gnd

* enable levels
XME1 en_b enable gnd gnd sg13_lv_nmos w=0.5u l=0.13u
XME2 en_b enable vdd vdd sg13_lv_pmos w=1u l=0.13u
XME3 en en_b gnd gnd sg13_lv_nmos w=0.5u l=0.13u
XME4 en en_b vdd vdd sg13_lv_pmos w=1u l=0.13u

* core mirror, about 14 uA a branch
* The core runs from vdd because with everything off a vcc-fed core leaves some junction above the 1.6 V card limit.
XMA a g vdd vdd sg13_lv_pmos w=4u l=2u m=2
XMB b g vdd vdd sg13_lv_pmos w=4u l=2u m=2
XMO o g vdd vdd sg13_lv_pmos w=4u l=2u m=2
XCG g vdd cap_cmim w=26u l=26u                            ; 1 pF dominant pole

* junctions, 1 to 8
XQA a a gnd gnd npn13G2
XQB bq bq gnd gnd npn13G2 Nx=8
XR1 b bq gnd rppd w=0.5u l=20.5u                          ; 10.8 kohm sets 5 uA of PTAT current

* CTAT legs
XR2A a gnd gnd rppd w=0.5u l=145.6u                       ; 76 kohm, 7 times R1 flattens the sum over temperature
XR2B b gnd gnd rppd w=0.5u l=145.6u

* amplifier, tail copied from the output diode
* The PMOS mirror load sits one Vsg below vdd like the core gates it drives, so its offset stays small at every corner.
XMT tail o gnd gnd sg13_lv_nmos w=2u l=2u m=2
XMI1 n1 b tail gnd sg13_lv_nmos w=8u l=2u
XMI2 g a tail gnd sg13_lv_nmos w=8u l=2u
XMN1 n1 n1 vdd vdd sg13_lv_pmos w=2u l=2u                 ; same density as the core mirror
XMN2 g n1 vdd vdd sg13_lv_pmos w=2u l=2u

* start-up kick until the junctions conduct
XMS1 g su gnd gnd sg13_lv_nmos w=0.5u l=1u
XMS2 su en_b vdd vdd sg13_lv_pmos w=0.5u l=2u              ; weak pull-up, loses to XMS3 once a > 0.4 V
XMS3 su a gnd gnd sg13_lv_nmos w=2u l=0.5u
XMS4 su en_b gnd gnd sg13_lv_nmos w=0.5u l=0.13u
XCSU su gnd cap_cmim w=7u l=7u                              ; keeps the enable edge from kicking su below ground

* hold the core off
XMOFF g en vdd vdd sg13_lv_pmos w=1u l=0.13u

* sink for the vcc mirror
XMD o o gnd gnd sg13_lv_nmos w=2u l=2u m=4
XMS es o gnd gnd sg13_lv_nmos w=2u l=2u m=6                ; 25 uA
XMSW ec en es gnd sg13_lv_nmos w=4u l=0.13u                ; stacks the sink off, else its hot leakage comes out eight times larger
XQC gm vb ec gnd npn13G2                                   ; keeps the sink below 1.3 V when off
XRVT vcc vb gnd rhigh w=0.5u l=129u                        ; base at 0.65 vcc
XRVB vb gnd gnd rhigh w=0.5u l=239u
XCVB vb gnd cap_cmim w=26u l=26u

* vcc mirror, 1 to 8
XMREF gm gm vcc vcc sg13_hv_pmos w=11.6u l=1u                ; trims the outputs to 200 uA
XCGM gm vcc cap_cmim w=26u l=26u                          ; holds the mirror back until the cascode gates have settled
XMP1 x1 gm vcc vcc sg13_hv_pmos w=12u l=1u m=8
XMP2 x2 gm vcc vcc sg13_hv_pmos w=12u l=1u m=8
XMP3 x3 gm vcc vcc sg13_hv_pmos w=12u l=1u m=8

* cascodes in their own wells
* Each cascode's well is tied to its source, which keeps the mirror drain within 1.6 V of vcc and the well within 1.6 V of the pin.
XMC1 ibias_dco gc x1 x1 sg13_hv_pmos w=48u l=0.5u
XMC2 ibias_div gc x2 x2 sg13_hv_pmos w=48u l=0.5u
XMC3 ibias_buf gc x3 x3 sg13_hv_pmos w=48u l=0.5u

* hold the mirror drains at vdd when off
XRH1 x1 vdd gnd rhigh w=0.5u l=184u
XRH2 x2 vdd gnd rhigh w=0.5u l=184u
XRH3 x3 vdd gnd rhigh w=0.5u l=184u
XCX1 x1 vdd cap_cmim w=26u l=26u                          ; 1 pF each against the cascode gate edge
XCX2 x2 vdd cap_cmim w=26u l=26u
XCX3 x3 vdd cap_cmim w=26u l=26u

* cascode gate at 0.5 vdd, at vdd when off
* A stiff divider lets the cascodes settle before the mirror wakes, so the mirror drains never dip below 1.1 V.
XRGA vdd gc gnd rppd w=0.5u l=46u                         ; 24 kohm each
XRGB gc gcl gnd rppd w=0.5u l=46u
XMGN gcl en gnd gnd sg13_lv_nmos w=2u l=0.13u              ; opens the divider when off
XMGC gc en vdd vdd sg13_lv_pmos w=1u l=0.13u
XCGC gc gnd cap_cmim w=26u l=26u                          ; 12 ns edge, slow enough not to kick the mirror drains

* wire loads
XWG g gnd cparasitic c=10f
XWM gm gnd cparasitic c=20f
XW1 ibias_dco gnd cparasitic c=50f
XW2 ibias_div gnd cparasitic c=50f
XW3 ibias_buf gnd cparasitic c=50f

.ends bandgap
