* TSPC divide-by-16 with reference restart

* toggle stage, resets to q low
.subckt divider_toggle clk reset_b qb q carry vdd gnd

* input latch, transparent while clk is low
XMlatch_p1 latch_p qb vdd vdd sg13_lv_pmos w=1.5u l=0.13u      ; two in series charge x in the low phase
XMlatch_p2 x clk latch_p vdd sg13_lv_pmos w=1.5u l=0.13u
XMlatch_n1 x qb latch_n gnd sg13_lv_nmos w=1u l=0.13u
XMlatch_n2 latch_n reset_b gnd gnd sg13_lv_nmos w=1u l=0.13u
XMreset x reset_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u           ; x held high makes each evaluation set qb

* precharged stage
XMeval_p y clk vdd vdd sg13_lv_pmos w=1u l=0.13u
XMeval_n1 y x eval_n gnd sg13_lv_nmos w=1.5u l=0.13u            ; discharges y early in a 150 ps high phase
XMeval_n2 eval_n clk gnd gnd sg13_lv_nmos w=1.5u l=0.13u

* output stage
XMout_p qb y vdd vdd sg13_lv_pmos w=1.5u l=0.13u
XMout_n1 qb clk out_n gnd sg13_lv_nmos w=1.5u l=0.13u
XMout_n2 out_n y gnd gnd sg13_lv_nmos w=1.5u l=0.13u

* buffers
XMq_p q qb vdd vdd sg13_lv_pmos w=1.5u l=0.13u                  ; light load on the dynamic qb
XMq_n q qb gnd gnd sg13_lv_nmos w=0.75u l=0.13u
XMcarry_p carry q vdd vdd sg13_lv_pmos w=1.5u l=0.13u           ; drives the next stage's four clock gates
XMcarry_n carry q gnd gnd sg13_lv_nmos w=0.75u l=0.13u

.ends divider_toggle

* D flip-flop, resets to q low
.subckt divider_flop d clk reset_b q qb vdd gnd

* input latch, transparent while clk is low
XMlatch_p1 latch_p d vdd vdd sg13_lv_pmos w=1.5u l=0.13u
XMlatch_p2 x clk latch_p vdd sg13_lv_pmos w=1.5u l=0.13u
XMlatch_n1 x d latch_n gnd sg13_lv_nmos w=1u l=0.13u
XMlatch_n2 latch_n reset_b gnd gnd sg13_lv_nmos w=1u l=0.13u
XMreset x reset_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u

* precharged stage
XMeval_p y clk vdd vdd sg13_lv_pmos w=1u l=0.13u
XMeval_n1 y x eval_n gnd sg13_lv_nmos w=1.5u l=0.13u
XMeval_n2 eval_n clk gnd gnd sg13_lv_nmos w=1.5u l=0.13u

* output stage
XMout_p qb y vdd vdd sg13_lv_pmos w=1.5u l=0.13u
XMout_n1 qb clk out_n gnd sg13_lv_nmos w=1.5u l=0.13u
XMout_n2 out_n y gnd gnd sg13_lv_nmos w=1.5u l=0.13u

* buffer
XMq_p q qb vdd vdd sg13_lv_pmos w=1.5u l=0.13u
XMq_n q qb gnd gnd sg13_lv_nmos w=0.75u l=0.13u

.ends divider_flop

.subckt tspc_divider clk ref align out timeout vdd gnd

* clock input
XMclk_in_p clk_n clk vdd vdd sg13_lv_pmos w=4u l=0.13u          ; about 10 fF on the converter output
XMclk_in_n clk_n clk gnd gnd sg13_lv_nmos w=2u l=0.13u
XMclk_p clk_int clk_n vdd vdd sg13_lv_pmos w=8u l=0.13u         ; 28 um of clock gates and the wire
XMclk_n clk_int clk_n gnd gnd sg13_lv_nmos w=3.5u l=0.13u       ; 2.3:1 keeps the high phase near half at slow
Xclk_wire clk_int gnd cparasitic c=10f

* twisted ring, divides by 4 with both flops on the 2.4 GHz clock
Xring1 ring2_b clk_int count_reset_b ring1 ring1_b vdd gnd divider_flop
Xring2 ring1 clk_int count_reset_b ring2 ring2_b vdd gnd divider_flop

* ripple stages, divide by 2 twice
XMring2_late_p ring2_n ring2 vdd vdd sg13_lv_pmos w=1.5u l=0.13u
XMring2_late_n ring2_n ring2 gnd gnd sg13_lv_nmos w=0.75u l=0.13u
Xstage3 ring2_n count_reset_b qb3 q3 carry3 vdd gnd divider_toggle
Xstage4 carry3 count_reset_b qb4 q4 carry4 vdd gnd divider_toggle

* retime the last stage
* The ripple through stages 3 and 4 takes nearly two 3.1 GHz periods at slow, so q4 is taken on the
* next falling edge of ring1, three clock cycles after stage 3 is clocked, where it has long settled.
XMring1_late_p ring1_n ring1 vdd vdd sg13_lv_pmos w=1.5u l=0.13u
XMring1_late_n ring1_n ring1 gnd gnd sg13_lv_nmos w=0.75u l=0.13u
Xretime q4 ring1_n vdd out_early out_b vdd gnd divider_flop

* output driver
XMout_p out out_b vdd vdd sg13_lv_pmos w=4u l=0.13u             ; detector, logic clock root and 30 fF of wire
XMout_n out out_b gnd gnd sg13_lv_nmos w=2u l=0.13u
XMout_sense_p out_n out vdd vdd sg13_lv_pmos w=1u l=0.13u
XMout_sense_n out_n out gnd gnd sg13_lv_nmos w=0.5u l=0.13u

* arm on a rising align, seen at a falling out
Xalign_buffer align_int align vdd gnd sg13g2_buf_1
Xseen seen seen_n out_n align_int vdd vdd gnd sg13g2_dfrbp_1
Xarm arm align_int seen_n vdd gnd sg13g2_and2_1
Xhold hold hold_n out_n arm release_b vdd gnd sg13g2_dfrbp_1

* catch the next reference edge
* A reference edge that comes with the rise of hold may be missed, and the next one is then taken.
Xedge edge edge_n ref vdd hold vdd gnd sg13g2_dfrbp_1
Xtrigger trigger edge timer7 vdd gnd sg13g2_or2_1

* synchronise to the 2.4 GHz clock
Xsync1 trigger clk_int hold sync1 sync1_b vdd gnd divider_flop
Xsync2 sync1 clk_int hold release release_b vdd gnd divider_flop

* hold the counter at zero
* Take the flop's inner node ahead of its buffer, so the counter leaves reset within one 3.1 GHz
* period of the synchronising edge and the restart delay stays fixed.
Xcount_gate count_reset_b hold release_b vdd gnd sg13g2_nand2_2

* hold timer, 64 clock cycles
Xtimer1 clk_int hold timer1_b timer1 timer_carry1 vdd gnd divider_toggle
Xtimer2 timer_carry1 hold timer2_b timer2 timer_carry2 vdd gnd divider_toggle
Xtimer3 timer_carry2 hold timer3_b timer3 timer_carry3 vdd gnd divider_toggle
Xtimer4 timer_carry3 hold timer4_b timer4 timer_carry4 vdd gnd divider_toggle
Xtimer5 timer_carry4 hold timer5_b timer5 timer_carry5 vdd gnd divider_toggle
Xtimer6 timer_carry5 hold timer6_b timer6 timer_carry6 vdd gnd divider_toggle
Xtimer7 timer_carry6 hold timer7_b timer7 timer_carry7 vdd gnd divider_toggle

* timeout flag, cleared by a low align
Xtimeout timeout timeout_n timer7 vdd align_int vdd gnd sg13g2_dfrbp_1

.ends tspc_divider
