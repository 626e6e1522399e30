* Reference dither

.subckt reference_dither ref_in dither1 dither0 ref vdd gnd

* buffer into the detector
* A size 2 buffer drives the detector's clock pin and its wire with edges sharp enough to stay clean, yet
* slow enough that a few tenths of a femtofarad move its mid-supply crossing by a quarter of a step.
Xbuffer ref ref_in vdd gnd sg13g2_buf_2

* pass gate controls
Xinvert0 dither0_b dither0 vdd gnd sg13g2_inv_1
Xinvert1 dither1_b dither1 vdd gnd sg13g2_inv_1

* Each load is a unit of pass gate and MOS capacitor, one for bit 0 and two for bit 1, so the pass gates'
* own capacitance is binary weighted with the rest. The capacitor's gate sits at vdd and its channel on
* the load, so it is inverted while ref rises through mid-supply. The pass gate has both sides, since an
* n-side alone opens near mid-supply and would lose the load just at the crossing the detector times.

* bit 0
XMpass0n ref dither0 load0 gnd sg13_lv_nmos w=0.15u l=0.13u          ; narrowest active width
XMpass0p ref dither0_b load0 vdd sg13_lv_pmos w=0.3u l=0.13u         ; twice the n-side for the holes' lower mobility
XMload0 load0 vdd load0 gnd sg13_lv_nmos w=0.18u l=0.3u               ; 1.50 ps at tt with its pass gate (reference_dither bench)

* bit 1
XMpass1n ref dither1 load1 gnd sg13_lv_nmos w=0.15u l=0.13u m=2      ; two units of bit 0
XMpass1p ref dither1_b load1 vdd sg13_lv_pmos w=0.3u l=0.13u m=2
XMload1 load1 vdd load1 gnd sg13_lv_nmos w=0.18u l=0.3u m=2           ; 3.01 ps at tt with its pass gates (reference_dither bench)

.ends reference_dither
