************************************************************************
* irqsync_togglesync: toggle (pulse) synchroniser, receiving side.  T is synchronised by 3 stages
*               (q1, q2, q3) and P = q2 XOR q3: each toggle of T gives a one-clock pulse on P.
*               RESET_B low (asynchronous) clears every stage, so P = 0.
* Written from the circuit in the README, Cells (never extracted from a layout).
*
* Clock gen     rst = inv(RESET_B); cn = NOR2(CLK, rst); cp = inv(cn).
* Output        XNOR as a TG mux: xb = q3 ? q2 : q2b (TGs gated by q3 and q3b), P = inv(xb).  q2b = inv(q2) and
*               q3b = inv(q3) are local inverters beside the mux: no storage node (s2, s3) is loaded or shares
*               charge, and only q2 crosses stage 3 (on the Metal2 line of the q2 -> stage-3 jumper).
* Stage i       the irqsync_dff_x1 stage (data inverter d<i> -> db<i>, write TGs (N gate cn, P gate cp),
*               unclocked master pair m<i>/mb<i>, slave TG mb<i> -> s<i>, s<i> -> sb<i> -> f<i>, feedback TG,
*               output inverter s<i> -> q<i>) plus ONE NMOS m<i> -> VSS, gate rst: nothing in series in the
*               pair's loop.  Chain: d<i+1> = q<i> (the net is named q<i>).
* Sizing        unit NMOS 0.25u / PMOS 0.375u: PMOS/NMOS ratio 1.5 in every inverter and TG (pair, write
*               TGs, data and output inverters 0.5u/0.75u; slave 0.36u/0.54u), as the flop and the
*               synchronisers; clock generator as irqsync_sync2r_x1 (NOR2 0.5u N, 0.75u series P;
*               cp inverter 0.5u/1.2u); mux TGs and the q2b/q3b inverters 0.36u/0.54u, P inverter 0.5u/0.75u; rst inverter 0.36u/0.54u; rst pull-downs 0.5u.
*               Ratio chosen by simulation (python -m irqsync.char.function, typ, 5 fF, 50 ps slews):
*               whole-cell ratio 1.25/1.5/1.75/2.0 gave P slew imbalance +11.1/+4.1/+1.3/-3.3 % and RESET_B->P
*               460/456/478/536 ps: 1.5 kept (as the flop) for the faster reset and 4 % slew imbalance.
*               (sweep run before the clock generator was aligned with irqsync_sync2r_x1: NOR2 0.45u N /
*               1.2u series P, cp 0.5u/0.75u, and with the earlier mux fed by f2 and gated by s3; first 40 lines of
*               the vector set.  Measured below: final cell.)
* Measured      schematic, typ (mos_tt 1.20 V 25 C), output stage with the local q2b/q3b inverters:
*               CLK->P rise 357.2 ps, fall 324.4 ps; RESET_B->P fall 476.1 ps;
*               P slews rise 49.0 ps, fall 46.1 ps.
*               slow (mos_ss 1.08 V 125 C):
*               CLK->P rise 570.3 ps, fall 515.6 ps; RESET_B->P fall 780.0 ps;
*               slews rise 78.2 ps, fall 74.6 ps
*               rise/fall imbalance:
*               P slew rise 6.3 % slower than fall at typ; CLK->P rise 10 % slower than fall.
* Reproduce     python -m irqsync.char.function cells/irqsync_togglesync/irqsync_togglesync.cdl irqsync_togglesync --corner typ --corner slow
************************************************************************
.SUBCKT irqsync_togglesync P CLK RESET_B T VDD VSS
*.PININFO CLK:I T:I RESET_B:I P:O VDD:B VSS:B
* clock generator: rst = inv(RESET_B); cn = NOR2(CLK, rst); cp = inv(cn). rst=1 holds cn=0, cp=1
MNI rst RESET_B VSS VSS sg13_lv_nmos m=1 w=360.00n l=130.00n ng=1
MPI rst RESET_B VDD VDD sg13_lv_pmos m=1 w=540.00n l=130.00n ng=1
MNA cn CLK VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MNB cn rst VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MPA nx CLK VDD VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
MPB cn rst nx VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
MNC cp cn VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MPC cp cn VDD VDD sg13_lv_pmos m=1 w=1200.00n l=130.00n ng=1
* stage 1: data T -> db1, write TGs (N cn, P cp), master pair m1/mb1, slave s1/sb1/f1, output q1
MND1 db1 T VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MPD1 db1 T VDD VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
MNW11 m1 cn T VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MPW11 m1 cp T VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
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
* P = q2 XOR q3: xb = q3 ? q2 : q2b, P = inv(xb); q2b = inv(q2) and q3b = inv(q3) drawn next to the mux
MNY q2b q2 VSS VSS sg13_lv_nmos m=1 w=360.00n l=130.00n ng=1
MPY q2b q2 VDD VDD sg13_lv_pmos m=1 w=540.00n l=130.00n ng=1
MNZ q3b q3 VSS VSS sg13_lv_nmos m=1 w=360.00n l=130.00n ng=1
MPZ q3b q3 VDD VDD sg13_lv_pmos m=1 w=540.00n l=130.00n ng=1
MNX1 xb q3 q2 VSS sg13_lv_nmos m=1 w=360.00n l=130.00n ng=1
MPX1 xb q3b q2 VDD sg13_lv_pmos m=1 w=540.00n l=130.00n ng=1
MNX2 xb q3b q2b VSS sg13_lv_nmos m=1 w=360.00n l=130.00n ng=1
MPX2 xb q3 q2b VDD sg13_lv_pmos m=1 w=540.00n l=130.00n ng=1
MNP P xb VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MPP P xb VDD VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
.ENDS

