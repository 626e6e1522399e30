* Bridge phase modulator

.subckt bridge_modulator in_p in_n phase0 phase1 clk bit vdd gnd

* bias reference
XMR1 pbias pbias vdd vdd sg13_lv_pmos w=4u l=1u
XRR1 pbias gnd gnd rppd w=0.5u l=115u                   ; 10 uA at 0.6 V
XMR2 ncas pbias vdd vdd sg13_lv_pmos w=4u l=1u
XRR2 ncas nbias gnd rppd w=0.5u l=57u                    ; 30 kohm, cascode gates 0.3 V above nbias
XMR3 nbias nbias gnd gnd sg13_lv_nmos w=2u l=1u m=2

* input resistors
* Balance the rppd TC with a short rhigh piece, since these load the bridge only through its parallel arms.
XRIA in_p ria gnd rppd w=0.5u l=65.6u                     ; 34 kohm
XRHA ria rin_a gnd rhigh w=0.5u l=0.6u                    ; 2.5 kohm
XRIB in_n rib gnd rppd w=0.5u l=65.6u
XRHB rib rin_b gnd rhigh w=0.5u l=0.6u

* chopper
XSA rin_a ch vg_a gnd sg13_lv_nmos w=4u l=0.13u           ; 0.9 V overdrive at the 0.3 V virtual ground
XSB rin_b ch vg_b gnd sg13_lv_nmos w=4u l=0.13u
XSC rin_a chb vg_b gnd sg13_lv_nmos w=4u l=0.13u
XSD rin_b chb vg_a gnd sg13_lv_nmos w=4u l=0.13u

* first integrator, folded cascode
XM1T tail1 pbias vdd vdd sg13_lv_pmos w=4u l=1u m=8      ; 80 uA tail
XM1A fa vg_a tail1 vdd sg13_lv_pmos w=64u l=0.5u ng=8     ; gm about 1 mS keeps the chopper steps small at the virtual ground
XM1B fb vg_b tail1 vdd sg13_lv_pmos w=64u l=0.5u ng=8
XM1C fa nbias gnd gnd sg13_lv_nmos w=2u l=1u m=10         ; 50 uA sinks
XM1D fb nbias gnd gnd sg13_lv_nmos w=2u l=1u m=10
XM1E o1_a ncas fa gnd sg13_lv_nmos w=8u l=0.5u
XM1F o1_b ncas fb gnd sg13_lv_nmos w=8u l=0.5u
XM1G o1_a cm1 ld_a vdd sg13_lv_pmos w=16u l=1u            ; 10 uA loads
XM1H o1_b cm1 ld_b vdd sg13_lv_pmos w=16u l=1u
XR1G vdd ld_a gnd rppd w=0.5u l=19u                       ; 10 kohm sets the outputs near 0.62 V
XR1H vdd ld_b gnd rppd w=0.5u l=19u
XR1S o1_a cm1 gnd rhigh w=0.5u l=184u                     ; 500 kohm common-mode sense
XR1T o1_b cm1 gnd rhigh w=0.5u l=184u
XC1A vg_a o1_a cap_cmim w=57.7u l=57.7u                   ; 5 pF
XC1B vg_b o1_b cap_cmim w=57.7u l=57.7u

* second integrator, degenerated pair into R-C
XM2A y_a o1_a sa gnd sg13_lv_nmos w=4u l=1u
XM2B y_b o1_b sb gnd sg13_lv_nmos w=4u l=1u
XR2D sa sb gnd rppd w=0.5u l=192u                         ; 100 kohm sets about 8 uS
XM2C sa nbias gnd gnd sg13_lv_nmos w=2u l=1u              ; 5 uA each
XM2D sb nbias gnd gnd sg13_lv_nmos w=2u l=1u
XM2E y_a cm2 lp_a vdd sg13_lv_pmos w=8u l=1u
XM2F y_b cm2 lp_b vdd sg13_lv_pmos w=8u l=1u
XR2E vdd lp_a gnd rppd w=0.5u l=38u                       ; 20 kohm
XR2F vdd lp_b gnd rppd w=0.5u l=38u
XR2S y_a cm2 gnd rhigh w=0.5u l=184u
XR2T y_b cm2 gnd rhigh w=0.5u l=184u
XR2G y_a ff_a gnd rppd w=0.5u l=192u                      ; 100 kohm zero, twice the integral weight
XR2H y_b ff_b gnd rppd w=0.5u l=192u
XC2A ff_a gnd cap_cmim w=36.4u l=36.4u                    ; 2 pF
XC2B ff_b gnd cap_cmim w=36.4u l=36.4u

* clock buffer
XMK1 ckb clk gnd gnd sg13_lv_nmos w=1u l=0.13u
XMK2 ckb clk vdd vdd sg13_lv_pmos w=2u l=0.13u
XMK3 ck ckb gnd gnd sg13_lv_nmos w=2u l=0.13u
XMK4 ck ckb vdd vdd sg13_lv_pmos w=4u l=0.13u

* comparator, sense-amplifier latch
XML1 tl ck gnd gnd sg13_lv_nmos w=4u l=0.13u
XML2 da y_a tl gnd sg13_lv_nmos w=4u l=0.26u
XML3 db y_b tl gnd sg13_lv_nmos w=4u l=0.26u
XML4 qa qb da gnd sg13_lv_nmos w=2u l=0.13u
XML5 qb qa db gnd sg13_lv_nmos w=2u l=0.13u
XML6 qa qb vdd vdd sg13_lv_pmos w=2u l=0.13u
XML7 qb qa vdd vdd sg13_lv_pmos w=2u l=0.13u
XML8 qa ck vdd vdd sg13_lv_pmos w=1u l=0.13u
XML9 qb ck vdd vdd sg13_lv_pmos w=1u l=0.13u
XML10 da ck vdd vdd sg13_lv_pmos w=1u l=0.13u
XML11 db ck vdd vdd sg13_lv_pmos w=1u l=0.13u

* hold the decision for the cycle
XMN1 q qa vdd vdd sg13_lv_pmos w=1u l=0.13u
XMN2 q qn vdd vdd sg13_lv_pmos w=1u l=0.13u
XMN3 q qa nq gnd sg13_lv_nmos w=1u l=0.13u
XMN4 nq qn gnd gnd sg13_lv_nmos w=1u l=0.13u
XMN5 qn qb vdd vdd sg13_lv_pmos w=1u l=0.13u
XMN6 qn q vdd vdd sg13_lv_pmos w=1u l=0.13u
XMN7 qn qb nqn gnd sg13_lv_nmos w=1u l=0.13u
XMN8 nqn q gnd gnd sg13_lv_nmos w=1u l=0.13u

* buffer the references
XMP1 p0b phase0 gnd gnd sg13_lv_nmos w=1u l=0.13u
XMP2 p0b phase0 vdd vdd sg13_lv_pmos w=2u l=0.13u
XMP3 p1b phase1 gnd gnd sg13_lv_nmos w=1u l=0.13u
XMP4 p1b phase1 vdd vdd sg13_lv_pmos w=2u l=0.13u

* select phase1 when the bit is high
* The bit changes just after the rising clk edge, while both references are low, so the selected reference never glitches.
XMX1 p0b qn mx gnd sg13_lv_nmos w=1u l=0.13u
XMX2 p0b q mx vdd sg13_lv_pmos w=1.5u l=0.13u
XMX3 p1b q mx gnd sg13_lv_nmos w=1u l=0.13u
XMX4 p1b qn mx vdd sg13_lv_pmos w=1.5u l=0.13u

* drive the chopper
XMH1 ch mx gnd gnd sg13_lv_nmos w=2u l=0.13u
XMH2 ch mx vdd vdd sg13_lv_pmos w=4u l=0.13u
XMH3 chb ch gnd gnd sg13_lv_nmos w=2u l=0.13u
XMH4 chb ch vdd vdd sg13_lv_pmos w=4u l=0.13u

* output buffer
XMO1 bitb q gnd gnd sg13_lv_nmos w=1u l=0.13u
XMO2 bitb q vdd vdd sg13_lv_pmos w=2u l=0.13u
XMO3 bit bitb gnd gnd sg13_lv_nmos w=2u l=0.13u
XMO4 bit bitb vdd vdd sg13_lv_pmos w=4u l=0.13u

* wire loads
XWVA vg_a gnd cparasitic c=10f
XWVB vg_b gnd cparasitic c=10f
XWOA o1_a gnd cparasitic c=15f
XWOB o1_b gnd cparasitic c=15f
XWYA y_a gnd cparasitic c=10f
XWYB y_b gnd cparasitic c=10f
XWCH ch gnd cparasitic c=10f
XWCB chb gnd cparasitic c=10f
XWBT bit gnd cparasitic c=10f

.ends bridge_modulator
