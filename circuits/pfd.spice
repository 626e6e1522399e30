* Phase-frequency detector

.subckt pfd ref div up down vdd gnd

* flops
Xup up up_n ref vdd reset_b vdd gnd sg13g2_dfrbp_1
Xdown down down_n div vdd reset_b vdd gnd sg13g2_dfrbp_1

* reset path
* The flops' own reset-to-Q delay is most of the reset pulse, so a plain buffer is the only added
* delay. It also drives the twelve reset gates of the two flops.
Xboth both_n up down vdd gnd sg13g2_nand2_1
Xdelay reset_b both_n vdd gnd sg13g2_buf_1
Xwire reset_b gnd cparasitic c=3f

.ends pfd
