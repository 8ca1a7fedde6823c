************************************************************************
* irqsync_redge: rising-edge detector on a synchronised input.  D is synchronised by 3 stages
*               (q1, q2, q3) and P = q2 AND NOT q3: a one-clock pulse on P for each rising edge of D.
*               RESET_B low (asynchronous) clears every stage, so P = 0.
* Written from the circuit in the README, Cells (never extracted from a layout).
*
* Clock gen     rst = inv(RESET_B); cn = NOR2(CLK, rst); cp = inv(cn).
* Output        P = NOR2(db3, q3): db3 = inv(q2) is stage 3's data inverter (the one stage-2 signal that
*               reaches the NOR, on stage 3's free Metal2 track), so no storage node is loaded.
* Stage i       the irqsync_dff_x1 stage (data inverter d<i> -> db<i>, write TGs (N gate cn, P gate cp),
*               unclocked master pair m<i>/mb<i>, slave TG mb<i> -> s<i>, s<i> -> sb<i> -> f<i>, feedback TG,
*               output inverter s<i> -> q<i>) plus ONE NMOS m<i> -> VSS, gate rst: nothing in series in the
*               pair's loop.  Chain: d<i+1> = q<i> (the net is named q<i>).
* Sizing        unit NMOS 0.25u / PMOS 0.375u: PMOS/NMOS ratio 1.5 in every inverter and TG (pair, write
*               TGs, data and output inverters 0.5u/0.75u; slave 0.36u/0.54u), as the flop and the
*               synchronisers; clock generator as irqsync_sync2r_x1 (NOR2 0.5u N, 0.75u series P;
*               cp inverter 0.5u/1.2u); rst inverter 0.36u/0.54u; rst pull-downs 0.5u;
*               output NOR2: series PMOS 1.2u each (the row limit), parallel NMOS 0.30u each.
*               Ratio chosen by simulation (python -m irqsync.char.function, typ, 5 fF, 50 ps slews):
*               the NOR2's PMOS is capped at 1.2u per series device, so its NMOS width was swept instead:
*               0.30/0.25/0.22/0.20u gave P slew imbalance +14.8/+6.8/+1.4/-1.8 % (sweep run with the NOR fed
*               by s2 and an earlier clock generator: NOR2 0.45u N / 1.2u series P, cp 0.5u/0.75u; first 40
*               lines of the vector set).  The layout needs a contact column on each NMOS and 0.30u is the
*               narrowest Activ that holds a contact (Cnt.a plus Cnt.c on both sides), so the NOR2 keeps
*               0.30u (effective ratio 0.6u/0.30u = 2.0) and states its imbalance below; the rest of the
*               cell keeps 1.5.
* Measured      schematic, typ (mos_tt 1.20 V 25 C), final cell:
*               CLK->P rise 317.4 ps, fall 286.1 ps; RESET_B->P fall 430.8 ps;
*               P slews rise 55.8 ps, fall 50.2 ps.
*               slow (mos_ss 1.08 V 125 C):
*               CLK->P rise 503.3 ps, fall 455.3 ps; RESET_B->P fall 713.6 ps;
*               slews rise 86.9 ps, fall 84.0 ps
*               rise/fall imbalance:
*               P slew rise 11 % slower than fall at typ (3.5 % at slow); CLK->P rise 11 % slower than fall.
* Reproduce     python -m irqsync.char.function cells/irqsync_redge/irqsync_redge.cdl irqsync_redge --corner typ --corner slow
************************************************************************
.SUBCKT irqsync_redge P CLK D RESET_B VDD VSS
*.PININFO CLK:I D:I RESET_B:I P:O VDD:B VSS:B
* clock generator: rst = inv(RESET_B); cn = NOR2(CLK, rst); cp = inv(cn). rst=1 holds cn=0, cp=1
MNI rst RESET_B VSS VSS sg13_lv_nmos m=1 w=360.00n l=130.00n ng=1
MPI rst RESET_B VDD VDD sg13_lv_pmos m=1 w=540.00n l=130.00n ng=1
MNA cn CLK VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MNB cn rst VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MPA nx CLK VDD VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
MPB cn rst nx VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
MNC cp cn VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MPC cp cn VDD VDD sg13_lv_pmos m=1 w=1200.00n l=130.00n ng=1
* stage 1: data D -> db1, write TGs (N cn, P cp), master pair m1/mb1, slave s1/sb1/f1, output q1
MND1 db1 D VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MPD1 db1 D VDD VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
MNW11 m1 cn D VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MPW11 m1 cp D VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
MNW21 mb1 cn db1 VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MPW21 mb1 cp db1 VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
MNM11 mb1 m1 VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MPM11 mb1 m1 VDD VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
MNM21 m1 mb1 VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MPM21 m1 mb1 VDD VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
MNR1 m1 rst VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MNS11 s1 cp mb1 VSS sg13_lv_nmos m=1 w=360.00n l=130.00n ng=1
MPS11 s1 cn mb1 VDD sg13_lv_pmos m=1 w=540.00n l=130.00n ng=1
MNS21 sb1 s1 VSS VSS sg13_lv_nmos m=1 w=360.00n l=130.00n ng=1
MPS21 sb1 s1 VDD VDD sg13_lv_pmos m=1 w=540.00n l=130.00n ng=1
MNS31 f1 sb1 VSS VSS sg13_lv_nmos m=1 w=360.00n l=130.00n ng=1
MPS31 f1 sb1 VDD VDD sg13_lv_pmos m=1 w=540.00n l=130.00n ng=1
MNS41 s1 cn f1 VSS sg13_lv_nmos m=1 w=360.00n l=130.00n ng=1
MPS41 s1 cp f1 VDD sg13_lv_pmos m=1 w=540.00n l=130.00n ng=1
MNQ1 q1 s1 VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MPQ1 q1 s1 VDD VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
* stage 2: data q1 -> db2, write TGs (N cn, P cp), master pair m2/mb2, slave s2/sb2/f2, output q2
MND2 db2 q1 VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MPD2 db2 q1 VDD VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
MNW12 m2 cn q1 VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MPW12 m2 cp q1 VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
MNW22 mb2 cn db2 VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MPW22 mb2 cp db2 VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
MNM12 mb2 m2 VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MPM12 mb2 m2 VDD VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
MNM22 m2 mb2 VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MPM22 m2 mb2 VDD VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
MNR2 m2 rst VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MNS12 s2 cp mb2 VSS sg13_lv_nmos m=1 w=360.00n l=130.00n ng=1
MPS12 s2 cn mb2 VDD sg13_lv_pmos m=1 w=540.00n l=130.00n ng=1
MNS22 sb2 s2 VSS VSS sg13_lv_nmos m=1 w=360.00n l=130.00n ng=1
MPS22 sb2 s2 VDD VDD sg13_lv_pmos m=1 w=540.00n l=130.00n ng=1
MNS32 f2 sb2 VSS VSS sg13_lv_nmos m=1 w=360.00n l=130.00n ng=1
MPS32 f2 sb2 VDD VDD sg13_lv_pmos m=1 w=540.00n l=130.00n ng=1
MNS42 s2 cn f2 VSS sg13_lv_nmos m=1 w=360.00n l=130.00n ng=1
MPS42 s2 cp f2 VDD sg13_lv_pmos m=1 w=540.00n l=130.00n ng=1
MNQ2 q2 s2 VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MPQ2 q2 s2 VDD VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
* stage 3: data q2 -> db3, write TGs (N cn, P cp), master pair m3/mb3, slave s3/sb3/f3, output q3
MND3 db3 q2 VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MPD3 db3 q2 VDD VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
MNW13 m3 cn q2 VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MPW13 m3 cp q2 VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
MNW23 mb3 cn db3 VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MPW23 mb3 cp db3 VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
MNM13 mb3 m3 VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MPM13 mb3 m3 VDD VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
MNM23 m3 mb3 VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MPM23 m3 mb3 VDD VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
MNR3 m3 rst VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MNS13 s3 cp mb3 VSS sg13_lv_nmos m=1 w=360.00n l=130.00n ng=1
MPS13 s3 cn mb3 VDD sg13_lv_pmos m=1 w=540.00n l=130.00n ng=1
MNS23 sb3 s3 VSS VSS sg13_lv_nmos m=1 w=360.00n l=130.00n ng=1
MPS23 sb3 s3 VDD VDD sg13_lv_pmos m=1 w=540.00n l=130.00n ng=1
MNS33 f3 sb3 VSS VSS sg13_lv_nmos m=1 w=360.00n l=130.00n ng=1
MPS33 f3 sb3 VDD VDD sg13_lv_pmos m=1 w=540.00n l=130.00n ng=1
MNS43 s3 cn f3 VSS sg13_lv_nmos m=1 w=360.00n l=130.00n ng=1
MPS43 s3 cp f3 VDD sg13_lv_pmos m=1 w=540.00n l=130.00n ng=1
MNQ3 q3 s3 VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MPQ3 q3 s3 VDD VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
* P = q2 AND NOT q3 = NOR2(db3, q3), db3 = !q2
MNP1 P db3 VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MNP2 P q3 VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MPP1 px q3 VDD VDD sg13_lv_pmos m=1 w=1200.00n l=130.00n ng=1
MPP2 P db3 px VDD sg13_lv_pmos m=1 w=1200.00n l=130.00n ng=1
.ENDS
