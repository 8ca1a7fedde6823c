************************************************************************
* irqsync_sync2r_x1: 2-stage synchroniser of the high-gain flop, asynchronous active-low reset
*               (RESET_B low clears every stage to 0). Cells v2: no shape above Metal1.
* Written from the circuit in the README, Cells (never extracted from a layout).
*
* Clock gen     rst = inv(RESET_B); cn = NOR2(CLK, rst). In the layout cn runs on a GatPoly line along
*               the top edge, rst along the bottom. While RESET_B is low cn = 0: every master holds
*               (its write stacks are off) and every slave is open.
* Stage i       the irqsync_dff_x1 stage (D -> db -> dt; unclocked master pair m/mb written by NMOS
*               stacks on cn; slave TG mb -> s; s -> sb; clocked keeper sb -> s; Q = inv(s)) with
*               its own slave clock cp<i> = inv(cn) (the cell has no cp line), and ONE NMOS
*               m<i> -> VSS, gate rst: it adds one drain to one master node, nothing to the loop.
*               Release needs no race: the stages see cn = inv(CLK) again, as in normal clocking.
* Chain         D -> stage 1 -> q1 -> stage 2 -> Q: D reaches one small gate only.
* Sizing        the stages are irqsync_dff_x1's (flop.V2_SIZES; cp<i> inverter = that cell's cn -> cp
*               inverter, 0.68u / 0.9u) but for the mb write stack at 0.72u / 0.72u; rst pull-downs
*               0.5u; rst inverter 0.36u / 0.54u; cn drives both stages: NOR2 with four 0.6u CLK
*               NMOS, two 0.3u rst NMOS and two PMOS chains of 0.7u (CLK) and 0.7u (rst).
*               Chosen on the extracted layout with `python -m irqsync.char.sizing --sync2r`
*               (reports/flop_sizing.md).
************************************************************************
.SUBCKT irqsync_sync2r_x1 Q CLK D RESET_B VDD VSS
*.PININFO CLK:I D:I RESET_B:I Q:O VDD:B VSS:B
* clock generator: rst = inv(RESET_B) (bottom line); cn = NOR2(CLK, rst) (top line) as two NOR2
* fingers (two PMOS chains) and two more CLK NMOS: four CLK NMOS in all
MNGI rst RESET_B VSS VSS sg13_lv_nmos m=1 w=360.00n l=130.00n ng=1
MPGI rst RESET_B VDD VDD sg13_lv_pmos m=1 w=540.00n l=130.00n ng=1
MNGA1 cn CLK VSS VSS sg13_lv_nmos m=1 w=600.00n l=130.00n ng=1
MNGA2 cn CLK VSS VSS sg13_lv_nmos m=1 w=600.00n l=130.00n ng=1
MNGA3 cn CLK VSS VSS sg13_lv_nmos m=1 w=600.00n l=130.00n ng=1
MNGA4 cn CLK VSS VSS sg13_lv_nmos m=1 w=600.00n l=130.00n ng=1
MNGB1 cn rst VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MNGB2 cn rst VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MPGA1 nx1 CLK VDD VDD sg13_lv_pmos m=1 w=700.00n l=130.00n ng=1
MPGB1 cn rst nx1 VDD sg13_lv_pmos m=1 w=700.00n l=130.00n ng=1
MPGA2 nx2 CLK VDD VDD sg13_lv_pmos m=1 w=700.00n l=130.00n ng=1
MPGB2 cn rst nx2 VDD sg13_lv_pmos m=1 w=700.00n l=130.00n ng=1
* stage 1: data inverters D -> db1 -> dt1
MND1 db1 D VSS VSS sg13_lv_nmos m=1 w=330.00n l=130.00n ng=1
MPD1 db1 D VDD VDD sg13_lv_pmos m=1 w=600.00n l=130.00n ng=1
MNB1 dt1 db1 VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MPB1 dt1 db1 VDD VDD sg13_lv_pmos m=1 w=800.00n l=130.00n ng=1
* stage 1: master write stacks (on while CLK is low: clock devices gate cn) and reset
MNWC11 m1 cn wa1 VSS sg13_lv_nmos m=1 w=720.00n l=130.00n ng=1
MNWD11 wa1 db1 VSS VSS sg13_lv_nmos m=1 w=720.00n l=130.00n ng=1
MNWC21 mb1 cn wb1 VSS sg13_lv_nmos m=1 w=720.00n l=130.00n ng=1
MNWD21 wb1 dt1 VSS VSS sg13_lv_nmos m=1 w=720.00n l=130.00n ng=1
MNR1 m1 rst VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
* stage 1: master, an unclocked cross-coupled pair
MNM11 mb1 m1 VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MPM11 mb1 m1 VDD VDD sg13_lv_pmos m=1 w=540.00n l=130.00n ng=1
MNM21 m1 mb1 VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MPM21 m1 mb1 VDD VDD sg13_lv_pmos m=1 w=540.00n l=130.00n ng=1
* stage 1: cp1 = inv(cn), the stage's own slave clock
MNCP1 cp1 cn VSS VSS sg13_lv_nmos m=1 w=680.00n l=130.00n ng=1
MPCP1 cp1 cn VDD VDD sg13_lv_pmos m=1 w=900.00n l=130.00n ng=1
* stage 1: slave TG (on while CLK is high), s -> sb, keeper sb -> s (on while CLK is low)
MNS11 s1 cp1 mb1 VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MPS11 s1 cn mb1 VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
MNS21 sb1 s1 VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MPS21 sb1 s1 VDD VDD sg13_lv_pmos m=1 w=330.00n l=130.00n ng=1
MNKC1 s1 cn kn1 VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MNKD1 kn1 sb1 VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MPKC1 s1 cp1 kp1 VDD sg13_lv_pmos m=1 w=330.00n l=130.00n ng=1
MPKD1 kp1 sb1 VDD VDD sg13_lv_pmos m=1 w=330.00n l=130.00n ng=1
* stage 1: output inverter
MNQ1 q1 s1 VSS VSS sg13_lv_nmos m=1 w=720.00n l=130.00n ng=1
MPQ1 q1 s1 VDD VDD sg13_lv_pmos m=1 w=800.00n l=130.00n ng=1
* stage 2: data inverters q1 -> db2 -> dt2
MND2 db2 q1 VSS VSS sg13_lv_nmos m=1 w=330.00n l=130.00n ng=1
MPD2 db2 q1 VDD VDD sg13_lv_pmos m=1 w=600.00n l=130.00n ng=1
MNB2 dt2 db2 VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MPB2 dt2 db2 VDD VDD sg13_lv_pmos m=1 w=800.00n l=130.00n ng=1
* stage 2: master write stacks (on while CLK is low: clock devices gate cn) and reset
MNWC12 m2 cn wa2 VSS sg13_lv_nmos m=1 w=720.00n l=130.00n ng=1
MNWD12 wa2 db2 VSS VSS sg13_lv_nmos m=1 w=720.00n l=130.00n ng=1
MNWC22 mb2 cn wb2 VSS sg13_lv_nmos m=1 w=720.00n l=130.00n ng=1
MNWD22 wb2 dt2 VSS VSS sg13_lv_nmos m=1 w=720.00n l=130.00n ng=1
MNR2 m2 rst VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
* stage 2: master, an unclocked cross-coupled pair
MNM12 mb2 m2 VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MPM12 mb2 m2 VDD VDD sg13_lv_pmos m=1 w=540.00n l=130.00n ng=1
MNM22 m2 mb2 VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MPM22 m2 mb2 VDD VDD sg13_lv_pmos m=1 w=540.00n l=130.00n ng=1
* stage 2: cp2 = inv(cn), the stage's own slave clock
MNCP2 cp2 cn VSS VSS sg13_lv_nmos m=1 w=680.00n l=130.00n ng=1
MPCP2 cp2 cn VDD VDD sg13_lv_pmos m=1 w=900.00n l=130.00n ng=1
* stage 2: slave TG (on while CLK is high), s -> sb, keeper sb -> s (on while CLK is low)
MNS12 s2 cp2 mb2 VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MPS12 s2 cn mb2 VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
MNS22 sb2 s2 VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MPS22 sb2 s2 VDD VDD sg13_lv_pmos m=1 w=330.00n l=130.00n ng=1
MNKC2 s2 cn kn2 VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MNKD2 kn2 sb2 VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MPKC2 s2 cp2 kp2 VDD sg13_lv_pmos m=1 w=330.00n l=130.00n ng=1
MPKD2 kp2 sb2 VDD VDD sg13_lv_pmos m=1 w=330.00n l=130.00n ng=1
* stage 2: output inverter
MNQ2 Q s2 VSS VSS sg13_lv_nmos m=1 w=720.00n l=130.00n ng=1
MPQ2 Q s2 VDD VDD sg13_lv_pmos m=1 w=800.00n l=130.00n ng=1
.ENDS
