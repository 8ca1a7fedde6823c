************************************************************************
* irqsync_sync3s_x1: 3-stage synchroniser of the high-gain flop,
*               asynchronous active-low set (SET_B low presets every stage to 1).
* Written from the circuit in the README, Cells (never extracted from a layout).
*
* Clock gen     set = inv(SET_B); cn = NOR2(CLK, set); cp = inv(cn). While SET_B is low, cn=0 and
*               cp=1: every master is closed to its data (no fight with D), every slave is open.
* Stage i       the irqsync_dff_x1 stage (D->db, write TGs, unclocked master pair m/mb, slave TG,
*               s -> sb -> f, feedback TG, output inverter) plus ONE NMOS mb<i> -> VSS, gate set:
*               no device in series in the pair's loop; the set device only adds drain C to one node.
* Chain         d1 = D, d<i+1> = q<i>, Q = q3.
* Sizing        unit NMOS 0.25u / PMOS 0.375u: PMOS/NMOS ratio 1.5 in every inverter and TG but the cp
*               driver (2.4).
*               Pair, write TGs, data and output inverters 2x unit (0.5u / 0.75u); slave 0.36u / 0.54u;
*               NOR2 0.5u NMOS, 0.75u series PMOS (1.5 per device, 0.75 as a series pair);
*               cp inverter 0.5u / 1.2u (its rise opens the slave TGs' NMOS: Q rise);
*               set inverter 0.36u / 0.54u; set pull-downs 0.5u.
*               Schematic bench at typ (50 ps 20-80 % clock slew, 5 fF on Q), Q after the last edge:
*               clk->Q rise 237.0 ps, fall 210.3 ps (fall 11 % faster).
************************************************************************
.SUBCKT irqsync_sync3s_x1 Q CLK D SET_B VDD VSS
*.PININFO CLK:I D:I SET_B:I Q:O VDD:B VSS:B
* clock generator
MNI set SET_B VSS VSS sg13_lv_nmos m=1 w=360.00n l=130.00n ng=1
MPI set SET_B VDD VDD sg13_lv_pmos m=1 w=540.00n l=130.00n ng=1
MNA cn CLK VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MNB cn set VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MPA nx CLK VDD VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
MPB cn set nx VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
MNC cp cn VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MPC cp cn VDD VDD sg13_lv_pmos m=1 w=1200.00n l=130.00n ng=1
* stage 1: data inverter, write TGs (on while CLK low), unclocked master pair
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
* stage 1 set: pulls mb1 low (the pair flips m1 high, the open slave gives q1=1)
MNR1 mb1 set VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
* stage 1 slave: TG mb->s (on while CLK high), s -> sb -> f, feedback TG f->s
MNS11 s1 cp mb1 VSS sg13_lv_nmos m=1 w=360.00n l=130.00n ng=1
MPS11 s1 cn mb1 VDD sg13_lv_pmos m=1 w=540.00n l=130.00n ng=1
MNS21 sb1 s1 VSS VSS sg13_lv_nmos m=1 w=360.00n l=130.00n ng=1
MPS21 sb1 s1 VDD VDD sg13_lv_pmos m=1 w=540.00n l=130.00n ng=1
MNS31 f1 sb1 VSS VSS sg13_lv_nmos m=1 w=360.00n l=130.00n ng=1
MPS31 f1 sb1 VDD VDD sg13_lv_pmos m=1 w=540.00n l=130.00n ng=1
MNS41 s1 cn f1 VSS sg13_lv_nmos m=1 w=360.00n l=130.00n ng=1
MPS41 s1 cp f1 VDD sg13_lv_pmos m=1 w=540.00n l=130.00n ng=1
* stage 1 output inverter
MNQ1 q1 s1 VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MPQ1 q1 s1 VDD VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
* stage 2: data inverter, write TGs (on while CLK low), unclocked master pair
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
* stage 2 set: pulls mb2 low (the pair flips m2 high, the open slave gives q2=1)
MNR2 mb2 set VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
* stage 2 slave: TG mb->s (on while CLK high), s -> sb -> f, feedback TG f->s
MNS12 s2 cp mb2 VSS sg13_lv_nmos m=1 w=360.00n l=130.00n ng=1
MPS12 s2 cn mb2 VDD sg13_lv_pmos m=1 w=540.00n l=130.00n ng=1
MNS22 sb2 s2 VSS VSS sg13_lv_nmos m=1 w=360.00n l=130.00n ng=1
MPS22 sb2 s2 VDD VDD sg13_lv_pmos m=1 w=540.00n l=130.00n ng=1
MNS32 f2 sb2 VSS VSS sg13_lv_nmos m=1 w=360.00n l=130.00n ng=1
MPS32 f2 sb2 VDD VDD sg13_lv_pmos m=1 w=540.00n l=130.00n ng=1
MNS42 s2 cn f2 VSS sg13_lv_nmos m=1 w=360.00n l=130.00n ng=1
MPS42 s2 cp f2 VDD sg13_lv_pmos m=1 w=540.00n l=130.00n ng=1
* stage 2 output inverter
MNQ2 q2 s2 VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MPQ2 q2 s2 VDD VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
* stage 3: data inverter, write TGs (on while CLK low), unclocked master pair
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
* stage 3 set: pulls mb3 low (the pair flips m3 high, the open slave gives q3=1)
MNR3 mb3 set VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
* stage 3 slave: TG mb->s (on while CLK high), s -> sb -> f, feedback TG f->s
MNS13 s3 cp mb3 VSS sg13_lv_nmos m=1 w=360.00n l=130.00n ng=1
MPS13 s3 cn mb3 VDD sg13_lv_pmos m=1 w=540.00n l=130.00n ng=1
MNS23 sb3 s3 VSS VSS sg13_lv_nmos m=1 w=360.00n l=130.00n ng=1
MPS23 sb3 s3 VDD VDD sg13_lv_pmos m=1 w=540.00n l=130.00n ng=1
MNS33 f3 sb3 VSS VSS sg13_lv_nmos m=1 w=360.00n l=130.00n ng=1
MPS33 f3 sb3 VDD VDD sg13_lv_pmos m=1 w=540.00n l=130.00n ng=1
MNS43 s3 cn f3 VSS sg13_lv_nmos m=1 w=360.00n l=130.00n ng=1
MPS43 s3 cp f3 VDD sg13_lv_pmos m=1 w=540.00n l=130.00n ng=1
* stage 3 output inverter
MNQ3 Q s3 VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MPQ3 Q s3 VDD VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
.ENDS
