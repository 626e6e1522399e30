* Wien bridge with driver

.subckt wien_bridge drive out_p out_n vdd gnd

* split the drive into two phases
XMA1 dra drive gnd gnd sg13_lv_nmos w=1u l=0.13u
XMA2 dra drive vdd vdd sg13_lv_pmos w=2u l=0.13u
XMB1 drive vdd drb gnd sg13_lv_nmos w=1u l=0.13u    ; always-on pass gate matches the inverter delay
XMB2 drive gnd drb vdd sg13_lv_pmos w=1.5u l=0.13u

* pre-drivers
XMC1 drc dra gnd gnd sg13_lv_nmos w=4u l=0.13u
XMC2 drc dra vdd vdd sg13_lv_pmos w=8u l=0.13u
XMD1 drd drb gnd gnd sg13_lv_nmos w=4u l=0.13u
XMD2 drd drb vdd vdd sg13_lv_pmos w=8u l=0.13u

* keep the two phases crossing together
XME1 drd drc gnd gnd sg13_lv_nmos w=0.5u l=0.13u
XME2 drd drc vdd vdd sg13_lv_pmos w=1u l=0.13u
XME3 drc drd gnd gnd sg13_lv_nmos w=0.5u l=0.13u
XME4 drc drd vdd vdd sg13_lv_pmos w=1u l=0.13u

* output drivers
XMF1 drv_p drd gnd gnd sg13_lv_nmos w=16u l=0.13u ng=4     ; about 25 ohm, small against 8.5 kohm
XMF2 drv_p drd vdd vdd sg13_lv_pmos w=40u l=0.13u ng=8
XMG1 drv_n drc gnd gnd sg13_lv_nmos w=16u l=0.13u ng=4
XMG2 drv_n drc vdd vdd sg13_lv_pmos w=40u l=0.13u ng=8

* series arms, 10 segments of 0.5/1.43 um each
* Segment length sets the share of the end contacts, whose negative TC cancels the body's positive TC.
XRSP1 drv_p sp1 gnd rppd w=0.5u l=1.43u
XRSP2 sp1 sp2 gnd rppd w=0.5u l=1.43u
XRSP3 sp2 sp3 gnd rppd w=0.5u l=1.43u
XRSP4 sp3 sp4 gnd rppd w=0.5u l=1.43u
XRSP5 sp4 sp5 gnd rppd w=0.5u l=1.43u
XRSP6 sp5 sp6 gnd rppd w=0.5u l=1.43u
XRSP7 sp6 sp7 gnd rppd w=0.5u l=1.43u
XRSP8 sp7 sp8 gnd rppd w=0.5u l=1.43u
XRSP9 sp8 sp9 gnd rppd w=0.5u l=1.43u
XRSP10 sp9 ser_p gnd rppd w=0.5u l=1.43u
XRSN1 drv_n sn1 gnd rppd w=0.5u l=1.43u
XRSN2 sn1 sn2 gnd rppd w=0.5u l=1.43u
XRSN3 sn2 sn3 gnd rppd w=0.5u l=1.43u
XRSN4 sn3 sn4 gnd rppd w=0.5u l=1.43u
XRSN5 sn4 sn5 gnd rppd w=0.5u l=1.43u
XRSN6 sn5 sn6 gnd rppd w=0.5u l=1.43u
XRSN7 sn6 sn7 gnd rppd w=0.5u l=1.43u
XRSN8 sn7 sn8 gnd rppd w=0.5u l=1.43u
XRSN9 sn8 sn9 gnd rppd w=0.5u l=1.43u
XRSN10 sn9 ser_n gnd rppd w=0.5u l=1.43u
XCSP ser_p out_p cap_cmim w=35.7u l=35.7u                  ; 1.92 pF, trimmed for balance at 9.375 MHz with the plate, wire and modulator loads
XCSN ser_n out_n cap_cmim w=35.7u l=35.7u

* parallel arms, 13 segments each
* The modulator's input resistors complete the parallel arms, so 13 segments against 10 in series.
XRPP1 out_p pp1 gnd rppd w=0.5u l=1.43u
XRPP2 pp1 pp2 gnd rppd w=0.5u l=1.43u
XRPP3 pp2 pp3 gnd rppd w=0.5u l=1.43u
XRPP4 pp3 pp4 gnd rppd w=0.5u l=1.43u
XRPP5 pp4 pp5 gnd rppd w=0.5u l=1.43u
XRPP6 pp5 pp6 gnd rppd w=0.5u l=1.43u
XRPP7 pp6 pp7 gnd rppd w=0.5u l=1.43u
XRPP8 pp7 pp8 gnd rppd w=0.5u l=1.43u
XRPP9 pp8 pp9 gnd rppd w=0.5u l=1.43u
XRPP10 pp9 pp10 gnd rppd w=0.5u l=1.43u
XRPP11 pp10 pp11 gnd rppd w=0.5u l=1.43u
XRPP12 pp11 pp12 gnd rppd w=0.5u l=1.43u
XRPP13 pp12 cm gnd rppd w=0.5u l=1.43u
XRPN1 out_n pn1 gnd rppd w=0.5u l=1.43u
XRPN2 pn1 pn2 gnd rppd w=0.5u l=1.43u
XRPN3 pn2 pn3 gnd rppd w=0.5u l=1.43u
XRPN4 pn3 pn4 gnd rppd w=0.5u l=1.43u
XRPN5 pn4 pn5 gnd rppd w=0.5u l=1.43u
XRPN6 pn5 pn6 gnd rppd w=0.5u l=1.43u
XRPN7 pn6 pn7 gnd rppd w=0.5u l=1.43u
XRPN8 pn7 pn8 gnd rppd w=0.5u l=1.43u
XRPN9 pn8 pn9 gnd rppd w=0.5u l=1.43u
XRPN10 pn9 pn10 gnd rppd w=0.5u l=1.43u
XRPN11 pn10 pn11 gnd rppd w=0.5u l=1.43u
XRPN12 pn11 pn12 gnd rppd w=0.5u l=1.43u
XRPN13 pn12 cm gnd rppd w=0.5u l=1.43u
XCPP out_p cm cap_cmim w=35.7u l=35.7u
XCPN out_n cm cap_cmim w=35.7u l=35.7u

* reference arm at 0.3 V
XRTOP vdd cm gnd rppd w=0.5u l=288u     ; 150 kohm
XRBOT cm gnd gnd rppd w=0.5u l=96u      ; 50 kohm
XCCM cm gnd cap_cmim w=36.4u l=36.4u                       ; soaks up the common-mode steps of the two drivers

* wire and plate loads
XWSP ser_p gnd cparasitic c=15f
XWSN ser_n gnd cparasitic c=15f
XWOP out_p gnd cparasitic c=20f
XWON out_n gnd cparasitic c=20f
XWDP drv_p gnd cparasitic c=10f
XWDN drv_n gnd cparasitic c=10f

.ends wien_bridge
