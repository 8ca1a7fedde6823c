************************************************************************
* irqsync_sync2r_x1: 2-stage synchroniser of the high-gain flop, asynchronous active-low reset
*               (RESET_B low clears every stage to 0). Cells v2: no shape above Metal1.
* Written from the circuit in the README, Cells (never extracted from a layout).
*
* Clock gen     rst = inv(RESET_B); cn = NOR2(CLK, rst): two fingers (two PMOS chains) and two more
*               CLK NMOS, four in all. In the layout cn runs on a GatPoly line along the top edge, rst
*               along the bottom. While RESET_B is low cn = 0: every master holds (its write stacks are off)
*               and every slave is open.
* Stage 1       D -> db1 -> dt1 (D reaches one small gate); an unclocked master pair m1/mb1 written
*               by NMOS stacks on cn; slave TG mb1 -> s1 (N gate cp1, P gate cn); s1 -> sb1 and a
*               clocked keeper sb1 -> s1; its own slave clock cp1 = inv(cn); q1 = inv(s1); ONE NMOS
*               m1 -> VSS, gate rst (one drain on one master node, nothing in the loop).
* Stage 2       the same stage without an input buffer of its own: its stacks read stage 1 directly,
*               db2 = s1 (= inv(q1)) and dt2 = q1; Q = inv(s2). Release needs no race: the stages
*               see cn = inv(CLK) again, as in normal clocking.
* Sizing        stage 1 is the stage whose tau counts: its pair 0.5u / 0.6u (a gate pad below the NMOS
*               holds at most 0.5u of NMOS), and what hangs on its nodes is light (reset pull-down
*               0.36u; slave TG 0.3u / 0.42u; q1 inverter 0.36u / 0.5u, which drives one stack gate;
*               cp1 inverter 0.4u / 0.5u, which drives one TG and one keeper device); stage 2 as
*               irqsync_dff_x1's stage (flop.V2_SIZES) but for its clock devices at 0.6u (less on cn).
*               Write stacks 0.72u (an NMOS stripe keeps Gat.b from the rst line: at most 0.72u).
*               NOR: CLK NMOS 4 x 0.45u, two PMOS chains of 0.7u / 0.7u (one chain of 0.96u, the
*               widest beside the cn line tap, raised cn too slowly at slow: after a reset release
*               the master was not written within a 1.5 ns clock of 0.3 ns ramps), rst NMOS 2 x 0.3u.
*               Chosen on the extracted layout with `python -m irqsync.char.sizing --sync2r`
*               (reports/flop_sizing.md, "The synchroniser stage, v3").
* Ratio         PMOS/NMOS ratio of the output inverter 1.11 (0.8u / 0.72u), chosen by simulation for
*               balanced rise and fall: clock-to-Q rise / fall at slow (100 ps CLK slew, 10 fF) of
*               the extracted cell 322.4 / 323.1 ps, against 344.4 / 313.7 ps with a 0.6u PMOS (0.83)
*               and 312.9 / 329.8 ps with 1.0u (1.39). The other inverters keep the flop's ratios
*               (data inverters 1.8 and 1.6, slave inverters 1.1, cp inverters 1.3 and 1.25, q1
*               inverter 1.39: a 0.7u PMOS there left clock-to-Q as it was; rst inverter 1.5);
*               the master pairs 1.2 (stage 1, for tau) and 1.08 (stage 2): a stronger pair PMOS
*               slows the NMOS-stack write.
************************************************************************
.SUBCKT irqsync_sync2r_x1 Q CLK D RESET_B VDD VSS
*.PININFO CLK:I D:I RESET_B:I Q:O VDD:B VSS:B
* clock generator: rst = inv(RESET_B) (bottom line); cn = NOR2(CLK, rst) (top line) as two NOR2
* fingers (two PMOS chains) and two more CLK NMOS: four CLK NMOS in all
MNGI rst RESET_B VSS VSS sg13_lv_nmos m=1 w=360.00n l=130.00n ng=1
MPGI rst RESET_B VDD VDD sg13_lv_pmos m=1 w=540.00n l=130.00n ng=1
MNGA1 cn CLK VSS VSS sg13_lv_nmos m=1 w=450.00n l=130.00n ng=1
MNGA2 cn CLK VSS VSS sg13_lv_nmos m=1 w=450.00n l=130.00n ng=1
MNGA3 cn CLK VSS VSS sg13_lv_nmos m=1 w=450.00n l=130.00n ng=1
MNGA4 cn CLK VSS VSS sg13_lv_nmos m=1 w=450.00n l=130.00n ng=1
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
MNR1 m1 rst VSS VSS sg13_lv_nmos m=1 w=360.00n l=130.00n ng=1
* stage 1: master, an unclocked cross-coupled pair
MNM11 mb1 m1 VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MPM11 mb1 m1 VDD VDD sg13_lv_pmos m=1 w=600.00n l=130.00n ng=1
MNM21 m1 mb1 VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MPM21 m1 mb1 VDD VDD sg13_lv_pmos m=1 w=600.00n l=130.00n ng=1
* stage 1: cp1 = inv(cn), the stage's own slave clock
MNCP1 cp1 cn VSS VSS sg13_lv_nmos m=1 w=400.00n l=130.00n ng=1
MPCP1 cp1 cn VDD VDD sg13_lv_pmos m=1 w=500.00n l=130.00n ng=1
* stage 1: slave TG (on while CLK is high), s -> sb, keeper sb -> s (on while CLK is low)
MNS11 s1 cp1 mb1 VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MPS11 s1 cn mb1 VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
MNS21 sb1 s1 VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MPS21 sb1 s1 VDD VDD sg13_lv_pmos m=1 w=330.00n l=130.00n ng=1
MNKC1 s1 cn kn1 VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MNKD1 kn1 sb1 VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MPKC1 s1 cp1 kp1 VDD sg13_lv_pmos m=1 w=330.00n l=130.00n ng=1
MPKD1 kp1 sb1 VDD VDD sg13_lv_pmos m=1 w=330.00n l=130.00n ng=1
* stage 1: output inverter
MNQ1 q1 s1 VSS VSS sg13_lv_nmos m=1 w=360.00n l=130.00n ng=1
MPQ1 q1 s1 VDD VDD sg13_lv_pmos m=1 w=500.00n l=130.00n ng=1
* stage 2: master write stacks reading stage 1 (db2 = s1, dt2 = q1: no input buffer) and reset
MNWC12 m2 cn wa2 VSS sg13_lv_nmos m=1 w=600.00n l=130.00n ng=1
MNWD12 wa2 s1 VSS VSS sg13_lv_nmos m=1 w=720.00n l=130.00n ng=1
MNWC22 mb2 cn wb2 VSS sg13_lv_nmos m=1 w=600.00n l=130.00n ng=1
MNWD22 wb2 q1 VSS VSS sg13_lv_nmos m=1 w=720.00n l=130.00n ng=1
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
