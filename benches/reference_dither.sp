Reference dither levels

.include integration.spice
.option klu

* power
Vdd vdd 0 {vdd}

* Reference and divided clock rise every 3.5 ns, the divided clock 60 ps later, near the lock point of
* ten codes. Both come through 6 um of poly and a kit buffer. The detector has settled within 1.5 ns
* of a pair at slow (pfd bench), so 3.5 ns keeps the pairs apart.
Vref ref_source 0 pulse(0 {vdd} 1n 50p 50p 1.7n 3.5n)
Vdiv div_source 0 pulse(0 {vdd} 1.06n 50p 50p 1.7n 3.5n)
Xref_series ref_source ref_series 0 rsil w=1u l=6u
Xdiv_series div_source div_series 0 rsil w=1u l=6u
Xref_drive ref_in ref_series vdd 0 sg13g2_buf_1
Xdiv_drive div div_series vdd 0 sg13g2_buf_1

* Levels 0 1 2 3 2 0 3 1 0, two reference edges each, so every level follows a lower and a higher one.
* The bits change half a period before the first edge of their level, as the logic's falling-edge flop
* changes them, and reach the cell through kit buffers.
Vdither0 dither0_source 0 pwl(0 0 6.25n 0 6.3n {vdd} 13.25n {vdd} 13.3n 0 20.25n 0 20.3n {vdd}
+ 27.25n {vdd} 27.3n 0 41.25n 0 41.3n {vdd} 55.25n {vdd} 55.3n 0)
Vdither1 dither1_source 0 pwl(0 0 13.25n 0 13.3n {vdd} 34.25n {vdd} 34.3n 0 41.25n 0 41.3n {vdd}
+ 48.25n {vdd} 48.3n 0)
Xdither0_drive dither0 dither0_source vdd 0 sg13g2_buf_1
Xdither1_drive dither1 dither1_source vdd 0 sg13g2_buf_1

Xdut ref_in dither1 dither0 ref vdd 0 reference_dither

* detector and its wire from the cell
Xref_wire ref 0 cparasitic c=5f
Xpfd ref div 0 up down vdd 0 pfd

* converter inputs
Xup_load up_sense up vdd 0 sg13g2_inv_2
Xdown_load down_sense down vdd 0 sg13g2_inv_2
Xup_wire up 0 cparasitic c=5f
Xdown_wire down 0 cparasitic c=5f

.control
set num_threads=1
set filetype=binary
tran 1p 64n 0 5p
write reference_dither.raw v(ref_in) v(ref) v(dither0) v(dither1)
rusage all
.endc
.end
