************************************************************************
* irqsync_rstsync3_h: reset synchroniser, 3 stages, active-high: asynchronous assertion, synchronous release.
*               RST high: RST_SYNC goes high at once, with or without a clock; after RST falls,
*               RST_SYNC falls on the 3rd rising CLK edge.
* Written from the circuit in the README, Cells (never extracted from a layout).
*
* Clock gen     no input inverter: RST drives the set net directly. cn = NOR2(CLK, RST); cp = inv(cn).
*               While RST is high, cn=0, cp=1: masters closed to their data, slaves open.
* Data          d1 tied low by tie-low devices (diode-connected PMOS holds ty high; NMOS drives d1).
* Stage i       the irqsync_dff_x1 stage (data inverter d<i> -> db<i>, write TGs (N gate cn, P gate cp),
*               unclocked master pair m<i>/mb<i>, slave TG mb<i> -> s<i>, s<i> -> sb<i> -> f<i>, feedback TG,
*               output inverter s<i> -> q<i>) plus ONE NMOS mb<i> -> VSS, gate RST: nothing in series in the
*               pair's loop.  Chain: d<i+1> = q<i> (the net is named q<i>).
* Sizing        unit NMOS 0.25u / PMOS 0.375u: PMOS/NMOS ratio 1.5 in every inverter and TG (pair, write
*               TGs, data and output inverters 0.5u/0.75u; slave 0.36u/0.54u), as the flop and the
*               synchronisers; clock generator as irqsync_sync2r_x1 (NOR2 0.5u N, 0.75u series P;
*               cp inverter 0.5u/1.2u); tie 0.54u diode P / 0.5u N; set pull-downs 0.5u.
*               Ratio chosen by simulation (python -m irqsync.char.function, typ, 5 fF, 50 ps slews):
*               as irqsync_rstsync2_h (same stage and output stage; swept there).
* Measured      schematic, typ (mos_tt 1.20 V 25 C):
*               CLK->RST_SYNC fall 207.7 ps; RST->RST_SYNC rise 256.5 ps;
*               output slews rise 54.9 ps, fall 52.7 ps.
*               slow (mos_ss 1.08 V 125 C):
*               CLK->RST_SYNC fall 325.3 ps; RST->RST_SYNC rise 421.6 ps;
*               slews rise 87.5 ps, fall 84.7 ps
*               rise/fall imbalance:
*               output slew rise 4.1 % slower than fall at typ (3.3 % at slow).
* Reproduce     python -m irqsync.char.function cells/irqsync_rstsync3_h/irqsync_rstsync3_h.cdl irqsync_rstsync3_h --corner typ --corner slow
************************************************************************
.SUBCKT irqsync_rstsync3_h RST_SYNC CLK RST VDD VSS
*.PININFO CLK:I RST:I RST_SYNC:O VDD:B VSS:B
* tie-low: diode-connected PMOS holds ty near VDD-|VTP|; the NMOS drives d1 to VSS
MPT ty ty VDD VDD sg13_lv_pmos m=1 w=540.00n l=130.00n ng=1
MNT d1 ty VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
* clock generator: cn = NOR2(CLK, RST); cp = inv(cn). RST=1 holds cn=0, cp=1
MNA cn CLK VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MNB cn RST VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MPA nx CLK VDD VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
MPB cn RST nx VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
MNC cp cn VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MPC cp cn VDD VDD sg13_lv_pmos m=1 w=1200.00n l=130.00n ng=1
* stage 1: data d1 -> db1, write TGs (N cn, P cp), master pair m1/mb1, slave s1/sb1/f1, output q1
MND1 db1 d1 VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MPD1 db1 d1 VDD VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
MNW11 m1 cn d1 VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MPW11 m1 cp d1 VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
MNW21 mb1 cn db1 VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MPW21 mb1 cp db1 VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
MNM11 mb1 m1 VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MPM11 mb1 m1 VDD VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
MNM21 m1 mb1 VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MPM21 m1 mb1 VDD VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
MNR1 mb1 RST VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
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
MNR2 mb2 RST VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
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
* stage 3: data q2 -> db3, write TGs (N cn, P cp), master pair m3/mb3, slave s3/sb3/f3, output RST_SYNC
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
MNR3 mb3 RST VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MNS13 s3 cp mb3 VSS sg13_lv_nmos m=1 w=360.00n l=130.00n ng=1
MPS13 s3 cn mb3 VDD sg13_lv_pmos m=1 w=540.00n l=130.00n ng=1
MNS23 sb3 s3 VSS VSS sg13_lv_nmos m=1 w=360.00n l=130.00n ng=1
MPS23 sb3 s3 VDD VDD sg13_lv_pmos m=1 w=540.00n l=130.00n ng=1
MNS33 f3 sb3 VSS VSS sg13_lv_nmos m=1 w=360.00n l=130.00n ng=1
MPS33 f3 sb3 VDD VDD sg13_lv_pmos m=1 w=540.00n l=130.00n ng=1
MNS43 s3 cn f3 VSS sg13_lv_nmos m=1 w=360.00n l=130.00n ng=1
MPS43 s3 cp f3 VDD sg13_lv_pmos m=1 w=540.00n l=130.00n ng=1
MNQ3 RST_SYNC s3 VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MPQ3 RST_SYNC s3 VDD VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
.ENDS

