* Phase-frequency detector

.subckt pfd ref div clear up down vdd gnd

* flops
Xup up up_n ref vdd reset_b vdd gnd sg13g2_dfrbp_1
Xdown down down_n div vdd reset_b vdd gnd sg13g2_dfrbp_1

* reset path
* The flops' own reset-to-Q delay is most of the reset pulse, so a plain buffer is the only added
* delay. It also drives the twelve reset gates of the two flops.
* Clear holds both flops reset while the divider restarts, so that no pulse stays open across
* the restart and reads as a saturated word after it.
Xboth both_n up down clear vdd gnd sg13g2_a21oi_1
Xdelay reset_b both_n vdd gnd sg13g2_buf_1
Xwire reset_b gnd cparasitic c=3f

.ends pfd
