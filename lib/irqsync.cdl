* irqsync: merged by irqsync.views.merge from cells/*/*.cdl

************************************************************************
* irqsync_dff_x1: high-gain rising-edge master/slave D flip-flop (no reset).
* Written by hand from the circuit (never extracted from a layout).
*
* Clock buffer  CLK -> cn -> cp (one small CLK load; local complementary clocks).
* Data          D -> db; the master is written differentially: TG D->m and TG db->mb,
*               both on while CLK is low (NMOS gate cn, PMOS gate cp).
* Master        m / mb: an unclocked cross-coupled inverter pair at 2x unit. It is the latch that
*               resolves a metastable sample at the rising edge, so it has no clocked device in its
*               loop and carries only the two write TGs and the slave's input TG (light loading).
* Slave         TG mb->s on while CLK is high; s -> sb -> f, TG f->s on while CLK is low closes it.
* Output        Q = inv(s): the load never touches a storage node.
* Sizing        unit NMOS 0.25u / PMOS 0.375u: PMOS/NMOS ratio 1.5 in every stage. Pair, write TGs,
*               data and output inverters 2x unit; clock buffer and slave 0.36u / 0.54u.
*               Schematic bench at typ (50 ps slew, 5 fF): clk->Q rise 193.7 ps, fall 175.4 ps
*               (fall 9 % faster); tau 37.3 ps against 64.1 ps for sg13g2_dfrbp_1 in the same bench.
************************************************************************
.SUBCKT irqsync_dff_x1 CLK D Q VDD VSS
*.PININFO CLK:I D:I Q:O VDD:B VSS:B
* clock buffer
MNC1 cn CLK VSS VSS sg13_lv_nmos m=1 w=360.00n l=130.00n ng=1
MPC1 cn CLK VDD VDD sg13_lv_pmos m=1 w=540.00n l=130.00n ng=1
MNC2 cp cn VSS VSS sg13_lv_nmos m=1 w=360.00n l=130.00n ng=1
MPC2 cp cn VDD VDD sg13_lv_pmos m=1 w=540.00n l=130.00n ng=1
* data inverter
MND db D VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MPD db D VDD VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
* master write transmission gates (on while CLK is low: NMOS gate cn, PMOS gate cp)
MNW1 m cn D VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MPW1 m cp D VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
MNW2 mb cn db VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MPW2 mb cp db VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
* master: unclocked cross-coupled pair
MNM1 mb m VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MPM1 mb m VDD VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
MNM2 m mb VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MPM2 m mb VDD VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
* slave input transmission gate (on while CLK is high: NMOS gate cp, PMOS gate cn)
MNS1 s cp mb VSS sg13_lv_nmos m=1 w=360.00n l=130.00n ng=1
MPS1 s cn mb VDD sg13_lv_pmos m=1 w=540.00n l=130.00n ng=1
* slave latch: s -> sb -> f, feedback TG f->s on while CLK is low
MNS2 sb s VSS VSS sg13_lv_nmos m=1 w=360.00n l=130.00n ng=1
MPS2 sb s VDD VDD sg13_lv_pmos m=1 w=540.00n l=130.00n ng=1
MNS3 f sb VSS VSS sg13_lv_nmos m=1 w=360.00n l=130.00n ng=1
MPS3 f sb VDD VDD sg13_lv_pmos m=1 w=540.00n l=130.00n ng=1
MNS4 s cn f VSS sg13_lv_nmos m=1 w=360.00n l=130.00n ng=1
MPS4 s cp f VDD sg13_lv_pmos m=1 w=540.00n l=130.00n ng=1
* output inverter
MNQ Q s VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MPQ Q s VDD VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
.ENDS

* irqsync_fill_1: no devices; keeps the rails, NWell and pSD continuous.
.SUBCKT irqsync_fill_1 VDD VSS
*.PININFO VDD:B VSS:B
.ENDS

* irqsync_fill_2: no devices; keeps the rails, NWell and pSD continuous.
.SUBCKT irqsync_fill_2 VDD VSS
*.PININFO VDD:B VSS:B
.ENDS

* irqsync_fill_4: no devices; keeps the rails, NWell and pSD continuous.
.SUBCKT irqsync_fill_4 VDD VSS
*.PININFO VDD:B VSS:B
.ENDS

* irqsync_fill_8: no devices; keeps the rails, NWell and pSD continuous.
.SUBCKT irqsync_fill_8 VDD VSS
*.PININFO VDD:B VSS:B
.ENDS

.SUBCKT irqsync_redge CLK D RESET_B P VDD VSS
*.PININFO CLK:I D:I RESET_B:I P:O VDD:B VSS:B
* reset/set input inverter: rst = inv(RESET_B)
MNI rst RESET_B VSS VSS sg13_lv_nmos m=1 w=360.00n l=130.00n ng=1
MPI rst RESET_B VDD VDD sg13_lv_pmos m=1 w=540.00n l=130.00n ng=1
* clock generator: cn = NOR2(CLK, rst), cp = inv(cn); rst=1 holds cn=0, cp=1
MNC1 cn CLK VSS VSS sg13_lv_nmos m=1 w=450.00n l=130.00n ng=1
MNC2 cn rst VSS VSS sg13_lv_nmos m=1 w=450.00n l=130.00n ng=1
MPC1 cnx CLK VDD VDD sg13_lv_pmos m=1 w=1200.00n l=130.00n ng=1
MPC2 cn rst cnx VDD sg13_lv_pmos m=1 w=1200.00n l=130.00n ng=1
MNC3 cp cn VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MPC3 cp cn VDD VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
* stage 1: data D -> db1, write TGs (N cn, P cp), master pair m1/mb1, slave s1/sb1/f1, output q1
MND1 db1 D VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MPD1 db1 D VDD VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
MNW1_1 m1 cn D VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MPW1_1 m1 cp D VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
MNW2_1 mb1 cn db1 VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MPW2_1 mb1 cp db1 VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
MNM1_1 mb1 m1 VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MPM1_1 mb1 m1 VDD VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
MNM2_1 m1 mb1 VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MPM2_1 m1 mb1 VDD VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
MNR1 m1 rst VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MNS1_1 s1 cp mb1 VSS sg13_lv_nmos m=1 w=360.00n l=130.00n ng=1
MPS1_1 s1 cn mb1 VDD sg13_lv_pmos m=1 w=540.00n l=130.00n ng=1
MNS2_1 sb1 s1 VSS VSS sg13_lv_nmos m=1 w=360.00n l=130.00n ng=1
MPS2_1 sb1 s1 VDD VDD sg13_lv_pmos m=1 w=540.00n l=130.00n ng=1
MNS3_1 f1 sb1 VSS VSS sg13_lv_nmos m=1 w=360.00n l=130.00n ng=1
MPS3_1 f1 sb1 VDD VDD sg13_lv_pmos m=1 w=540.00n l=130.00n ng=1
MNS4_1 s1 cn f1 VSS sg13_lv_nmos m=1 w=360.00n l=130.00n ng=1
MPS4_1 s1 cp f1 VDD sg13_lv_pmos m=1 w=540.00n l=130.00n ng=1
MNQ1 q1 s1 VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MPQ1 q1 s1 VDD VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
* stage 2: data q1 -> db2, write TGs (N cn, P cp), master pair m2/mb2, slave s2/sb2/f2, output q2
MND2 db2 q1 VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MPD2 db2 q1 VDD VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
MNW1_2 m2 cn q1 VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MPW1_2 m2 cp q1 VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
MNW2_2 mb2 cn db2 VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MPW2_2 mb2 cp db2 VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
MNM1_2 mb2 m2 VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MPM1_2 mb2 m2 VDD VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
MNM2_2 m2 mb2 VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MPM2_2 m2 mb2 VDD VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
MNR2 m2 rst VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MNS1_2 s2 cp mb2 VSS sg13_lv_nmos m=1 w=360.00n l=130.00n ng=1
MPS1_2 s2 cn mb2 VDD sg13_lv_pmos m=1 w=540.00n l=130.00n ng=1
MNS2_2 sb2 s2 VSS VSS sg13_lv_nmos m=1 w=360.00n l=130.00n ng=1
MPS2_2 sb2 s2 VDD VDD sg13_lv_pmos m=1 w=540.00n l=130.00n ng=1
MNS3_2 f2 sb2 VSS VSS sg13_lv_nmos m=1 w=360.00n l=130.00n ng=1
MPS3_2 f2 sb2 VDD VDD sg13_lv_pmos m=1 w=540.00n l=130.00n ng=1
MNS4_2 s2 cn f2 VSS sg13_lv_nmos m=1 w=360.00n l=130.00n ng=1
MPS4_2 s2 cp f2 VDD sg13_lv_pmos m=1 w=540.00n l=130.00n ng=1
MNQ2 q2 s2 VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MPQ2 q2 s2 VDD VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
* stage 3: data q2 -> db3, write TGs (N cn, P cp), master pair m3/mb3, slave s3/sb3/f3, output q3
MND3 db3 q2 VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MPD3 db3 q2 VDD VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
MNW1_3 m3 cn q2 VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MPW1_3 m3 cp q2 VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
MNW2_3 mb3 cn db3 VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MPW2_3 mb3 cp db3 VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
MNM1_3 mb3 m3 VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MPM1_3 mb3 m3 VDD VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
MNM2_3 m3 mb3 VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MPM2_3 m3 mb3 VDD VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
MNR3 m3 rst VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MNS1_3 s3 cp mb3 VSS sg13_lv_nmos m=1 w=360.00n l=130.00n ng=1
MPS1_3 s3 cn mb3 VDD sg13_lv_pmos m=1 w=540.00n l=130.00n ng=1
MNS2_3 sb3 s3 VSS VSS sg13_lv_nmos m=1 w=360.00n l=130.00n ng=1
MPS2_3 sb3 s3 VDD VDD sg13_lv_pmos m=1 w=540.00n l=130.00n ng=1
MNS3_3 f3 sb3 VSS VSS sg13_lv_nmos m=1 w=360.00n l=130.00n ng=1
MPS3_3 f3 sb3 VDD VDD sg13_lv_pmos m=1 w=540.00n l=130.00n ng=1
MNS4_3 s3 cn f3 VSS sg13_lv_nmos m=1 w=360.00n l=130.00n ng=1
MPS4_3 s3 cp f3 VDD sg13_lv_pmos m=1 w=540.00n l=130.00n ng=1
MNQ3 q3 s3 VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MPQ3 q3 s3 VDD VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
* P = q2 AND NOT q3 = NOR2(s2, q3)
MNP1 P s2 VSS VSS sg13_lv_nmos m=1 w=400.00n l=130.00n ng=1
MNP2 P q3 VSS VSS sg13_lv_nmos m=1 w=400.00n l=130.00n ng=1
MPP1 px q3 VDD VDD sg13_lv_pmos m=1 w=1200.00n l=130.00n ng=1
MPP2 P s2 px VDD sg13_lv_pmos m=1 w=1200.00n l=130.00n ng=1
.ENDS

.SUBCKT irqsync_rstsync2_h CLK RST RST_SYNC VDD VSS
*.PININFO CLK:I RST:I RST_SYNC:O VDD:B VSS:B
* tie-low: diode-connected PMOS holds ty near VDD-|VTP|; the NMOS drives d1 to VSS
MPT ty ty VDD VDD sg13_lv_pmos m=1 w=540.00n l=130.00n ng=1
MNT d1 ty VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
* clock generator: cn = NOR2(CLK, RST), cp = inv(cn); RST=1 holds cn=0, cp=1
MNC1 cn CLK VSS VSS sg13_lv_nmos m=1 w=450.00n l=130.00n ng=1
MNC2 cn RST VSS VSS sg13_lv_nmos m=1 w=450.00n l=130.00n ng=1
MPC1 cnx CLK VDD VDD sg13_lv_pmos m=1 w=1200.00n l=130.00n ng=1
MPC2 cn RST cnx VDD sg13_lv_pmos m=1 w=1200.00n l=130.00n ng=1
MNC3 cp cn VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MPC3 cp cn VDD VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
* stage 1: data d1 -> db1, write TGs (N cn, P cp), master pair m1/mb1, slave s1/sb1/f1, output q1
MND1 db1 d1 VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MPD1 db1 d1 VDD VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
MNW1_1 m1 cn d1 VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MPW1_1 m1 cp d1 VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
MNW2_1 mb1 cn db1 VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MPW2_1 mb1 cp db1 VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
MNM1_1 mb1 m1 VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MPM1_1 mb1 m1 VDD VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
MNM2_1 m1 mb1 VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MPM2_1 m1 mb1 VDD VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
MNSET1 mb1 RST VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MNS1_1 s1 cp mb1 VSS sg13_lv_nmos m=1 w=360.00n l=130.00n ng=1
MPS1_1 s1 cn mb1 VDD sg13_lv_pmos m=1 w=540.00n l=130.00n ng=1
MNS2_1 sb1 s1 VSS VSS sg13_lv_nmos m=1 w=360.00n l=130.00n ng=1
MPS2_1 sb1 s1 VDD VDD sg13_lv_pmos m=1 w=540.00n l=130.00n ng=1
MNS3_1 f1 sb1 VSS VSS sg13_lv_nmos m=1 w=360.00n l=130.00n ng=1
MPS3_1 f1 sb1 VDD VDD sg13_lv_pmos m=1 w=540.00n l=130.00n ng=1
MNS4_1 s1 cn f1 VSS sg13_lv_nmos m=1 w=360.00n l=130.00n ng=1
MPS4_1 s1 cp f1 VDD sg13_lv_pmos m=1 w=540.00n l=130.00n ng=1
MNQ1 q1 s1 VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MPQ1 q1 s1 VDD VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
* stage 2: data q1 -> db2, write TGs (N cn, P cp), master pair m2/mb2, slave s2/sb2/f2, output RST_SYNC
MND2 db2 q1 VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MPD2 db2 q1 VDD VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
MNW1_2 m2 cn q1 VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MPW1_2 m2 cp q1 VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
MNW2_2 mb2 cn db2 VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MPW2_2 mb2 cp db2 VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
MNM1_2 mb2 m2 VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MPM1_2 mb2 m2 VDD VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
MNM2_2 m2 mb2 VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MPM2_2 m2 mb2 VDD VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
MNSET2 mb2 RST VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MNS1_2 s2 cp mb2 VSS sg13_lv_nmos m=1 w=360.00n l=130.00n ng=1
MPS1_2 s2 cn mb2 VDD sg13_lv_pmos m=1 w=540.00n l=130.00n ng=1
MNS2_2 sb2 s2 VSS VSS sg13_lv_nmos m=1 w=360.00n l=130.00n ng=1
MPS2_2 sb2 s2 VDD VDD sg13_lv_pmos m=1 w=540.00n l=130.00n ng=1
MNS3_2 f2 sb2 VSS VSS sg13_lv_nmos m=1 w=360.00n l=130.00n ng=1
MPS3_2 f2 sb2 VDD VDD sg13_lv_pmos m=1 w=540.00n l=130.00n ng=1
MNS4_2 s2 cn f2 VSS sg13_lv_nmos m=1 w=360.00n l=130.00n ng=1
MPS4_2 s2 cp f2 VDD sg13_lv_pmos m=1 w=540.00n l=130.00n ng=1
MNQ2 RST_SYNC s2 VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MPQ2 RST_SYNC s2 VDD VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
.ENDS

.SUBCKT irqsync_rstsync2_l CLK RST_B RST_SYNC_B VDD VSS
*.PININFO CLK:I RST_B:I RST_SYNC_B:O VDD:B VSS:B
* tie-high: diode-connected NMOS holds tx near VTN; the PMOS drives d1 to VDD
MNT tx tx VSS VSS sg13_lv_nmos m=1 w=360.00n l=130.00n ng=1
MPT d1 tx VDD VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
* reset/set input inverter: rst = inv(RST_B)
MNI rst RST_B VSS VSS sg13_lv_nmos m=1 w=360.00n l=130.00n ng=1
MPI rst RST_B VDD VDD sg13_lv_pmos m=1 w=540.00n l=130.00n ng=1
* clock generator: cn = NOR2(CLK, rst), cp = inv(cn); rst=1 holds cn=0, cp=1
MNC1 cn CLK VSS VSS sg13_lv_nmos m=1 w=450.00n l=130.00n ng=1
MNC2 cn rst VSS VSS sg13_lv_nmos m=1 w=450.00n l=130.00n ng=1
MPC1 cnx CLK VDD VDD sg13_lv_pmos m=1 w=1200.00n l=130.00n ng=1
MPC2 cn rst cnx VDD sg13_lv_pmos m=1 w=1200.00n l=130.00n ng=1
MNC3 cp cn VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MPC3 cp cn VDD VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
* stage 1: data d1 -> db1, write TGs (N cn, P cp), master pair m1/mb1, slave s1/sb1/f1, output q1
MND1 db1 d1 VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MPD1 db1 d1 VDD VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
MNW1_1 m1 cn d1 VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MPW1_1 m1 cp d1 VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
MNW2_1 mb1 cn db1 VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MPW2_1 mb1 cp db1 VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
MNM1_1 mb1 m1 VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MPM1_1 mb1 m1 VDD VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
MNM2_1 m1 mb1 VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MPM2_1 m1 mb1 VDD VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
MNR1 m1 rst VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MNS1_1 s1 cp mb1 VSS sg13_lv_nmos m=1 w=360.00n l=130.00n ng=1
MPS1_1 s1 cn mb1 VDD sg13_lv_pmos m=1 w=540.00n l=130.00n ng=1
MNS2_1 sb1 s1 VSS VSS sg13_lv_nmos m=1 w=360.00n l=130.00n ng=1
MPS2_1 sb1 s1 VDD VDD sg13_lv_pmos m=1 w=540.00n l=130.00n ng=1
MNS3_1 f1 sb1 VSS VSS sg13_lv_nmos m=1 w=360.00n l=130.00n ng=1
MPS3_1 f1 sb1 VDD VDD sg13_lv_pmos m=1 w=540.00n l=130.00n ng=1
MNS4_1 s1 cn f1 VSS sg13_lv_nmos m=1 w=360.00n l=130.00n ng=1
MPS4_1 s1 cp f1 VDD sg13_lv_pmos m=1 w=540.00n l=130.00n ng=1
MNQ1 q1 s1 VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MPQ1 q1 s1 VDD VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
* stage 2: data q1 -> db2, write TGs (N cn, P cp), master pair m2/mb2, slave s2/sb2/f2, output RST_SYNC_B
MND2 db2 q1 VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MPD2 db2 q1 VDD VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
MNW1_2 m2 cn q1 VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MPW1_2 m2 cp q1 VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
MNW2_2 mb2 cn db2 VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MPW2_2 mb2 cp db2 VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
MNM1_2 mb2 m2 VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MPM1_2 mb2 m2 VDD VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
MNM2_2 m2 mb2 VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MPM2_2 m2 mb2 VDD VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
MNR2 m2 rst VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MNS1_2 s2 cp mb2 VSS sg13_lv_nmos m=1 w=360.00n l=130.00n ng=1
MPS1_2 s2 cn mb2 VDD sg13_lv_pmos m=1 w=540.00n l=130.00n ng=1
MNS2_2 sb2 s2 VSS VSS sg13_lv_nmos m=1 w=360.00n l=130.00n ng=1
MPS2_2 sb2 s2 VDD VDD sg13_lv_pmos m=1 w=540.00n l=130.00n ng=1
MNS3_2 f2 sb2 VSS VSS sg13_lv_nmos m=1 w=360.00n l=130.00n ng=1
MPS3_2 f2 sb2 VDD VDD sg13_lv_pmos m=1 w=540.00n l=130.00n ng=1
MNS4_2 s2 cn f2 VSS sg13_lv_nmos m=1 w=360.00n l=130.00n ng=1
MPS4_2 s2 cp f2 VDD sg13_lv_pmos m=1 w=540.00n l=130.00n ng=1
MNQ2 RST_SYNC_B s2 VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MPQ2 RST_SYNC_B s2 VDD VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
.ENDS

.SUBCKT irqsync_rstsync3_h CLK RST RST_SYNC VDD VSS
*.PININFO CLK:I RST:I RST_SYNC:O VDD:B VSS:B
* tie-low: diode-connected PMOS holds ty near VDD-|VTP|; the NMOS drives d1 to VSS
MPT ty ty VDD VDD sg13_lv_pmos m=1 w=540.00n l=130.00n ng=1
MNT d1 ty VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
* clock generator: cn = NOR2(CLK, RST), cp = inv(cn); RST=1 holds cn=0, cp=1
MNC1 cn CLK VSS VSS sg13_lv_nmos m=1 w=450.00n l=130.00n ng=1
MNC2 cn RST VSS VSS sg13_lv_nmos m=1 w=450.00n l=130.00n ng=1
MPC1 cnx CLK VDD VDD sg13_lv_pmos m=1 w=1200.00n l=130.00n ng=1
MPC2 cn RST cnx VDD sg13_lv_pmos m=1 w=1200.00n l=130.00n ng=1
MNC3 cp cn VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MPC3 cp cn VDD VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
* stage 1: data d1 -> db1, write TGs (N cn, P cp), master pair m1/mb1, slave s1/sb1/f1, output q1
MND1 db1 d1 VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MPD1 db1 d1 VDD VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
MNW1_1 m1 cn d1 VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MPW1_1 m1 cp d1 VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
MNW2_1 mb1 cn db1 VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MPW2_1 mb1 cp db1 VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
MNM1_1 mb1 m1 VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MPM1_1 mb1 m1 VDD VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
MNM2_1 m1 mb1 VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MPM2_1 m1 mb1 VDD VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
MNSET1 mb1 RST VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MNS1_1 s1 cp mb1 VSS sg13_lv_nmos m=1 w=360.00n l=130.00n ng=1
MPS1_1 s1 cn mb1 VDD sg13_lv_pmos m=1 w=540.00n l=130.00n ng=1
MNS2_1 sb1 s1 VSS VSS sg13_lv_nmos m=1 w=360.00n l=130.00n ng=1
MPS2_1 sb1 s1 VDD VDD sg13_lv_pmos m=1 w=540.00n l=130.00n ng=1
MNS3_1 f1 sb1 VSS VSS sg13_lv_nmos m=1 w=360.00n l=130.00n ng=1
MPS3_1 f1 sb1 VDD VDD sg13_lv_pmos m=1 w=540.00n l=130.00n ng=1
MNS4_1 s1 cn f1 VSS sg13_lv_nmos m=1 w=360.00n l=130.00n ng=1
MPS4_1 s1 cp f1 VDD sg13_lv_pmos m=1 w=540.00n l=130.00n ng=1
MNQ1 q1 s1 VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MPQ1 q1 s1 VDD VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
* stage 2: data q1 -> db2, write TGs (N cn, P cp), master pair m2/mb2, slave s2/sb2/f2, output q2
MND2 db2 q1 VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MPD2 db2 q1 VDD VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
MNW1_2 m2 cn q1 VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MPW1_2 m2 cp q1 VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
MNW2_2 mb2 cn db2 VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MPW2_2 mb2 cp db2 VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
MNM1_2 mb2 m2 VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MPM1_2 mb2 m2 VDD VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
MNM2_2 m2 mb2 VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MPM2_2 m2 mb2 VDD VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
MNSET2 mb2 RST VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MNS1_2 s2 cp mb2 VSS sg13_lv_nmos m=1 w=360.00n l=130.00n ng=1
MPS1_2 s2 cn mb2 VDD sg13_lv_pmos m=1 w=540.00n l=130.00n ng=1
MNS2_2 sb2 s2 VSS VSS sg13_lv_nmos m=1 w=360.00n l=130.00n ng=1
MPS2_2 sb2 s2 VDD VDD sg13_lv_pmos m=1 w=540.00n l=130.00n ng=1
MNS3_2 f2 sb2 VSS VSS sg13_lv_nmos m=1 w=360.00n l=130.00n ng=1
MPS3_2 f2 sb2 VDD VDD sg13_lv_pmos m=1 w=540.00n l=130.00n ng=1
MNS4_2 s2 cn f2 VSS sg13_lv_nmos m=1 w=360.00n l=130.00n ng=1
MPS4_2 s2 cp f2 VDD sg13_lv_pmos m=1 w=540.00n l=130.00n ng=1
MNQ2 q2 s2 VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MPQ2 q2 s2 VDD VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
* stage 3: data q2 -> db3, write TGs (N cn, P cp), master pair m3/mb3, slave s3/sb3/f3, output RST_SYNC
MND3 db3 q2 VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MPD3 db3 q2 VDD VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
MNW1_3 m3 cn q2 VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MPW1_3 m3 cp q2 VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
MNW2_3 mb3 cn db3 VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MPW2_3 mb3 cp db3 VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
MNM1_3 mb3 m3 VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MPM1_3 mb3 m3 VDD VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
MNM2_3 m3 mb3 VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MPM2_3 m3 mb3 VDD VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
MNSET3 mb3 RST VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MNS1_3 s3 cp mb3 VSS sg13_lv_nmos m=1 w=360.00n l=130.00n ng=1
MPS1_3 s3 cn mb3 VDD sg13_lv_pmos m=1 w=540.00n l=130.00n ng=1
MNS2_3 sb3 s3 VSS VSS sg13_lv_nmos m=1 w=360.00n l=130.00n ng=1
MPS2_3 sb3 s3 VDD VDD sg13_lv_pmos m=1 w=540.00n l=130.00n ng=1
MNS3_3 f3 sb3 VSS VSS sg13_lv_nmos m=1 w=360.00n l=130.00n ng=1
MPS3_3 f3 sb3 VDD VDD sg13_lv_pmos m=1 w=540.00n l=130.00n ng=1
MNS4_3 s3 cn f3 VSS sg13_lv_nmos m=1 w=360.00n l=130.00n ng=1
MPS4_3 s3 cp f3 VDD sg13_lv_pmos m=1 w=540.00n l=130.00n ng=1
MNQ3 RST_SYNC s3 VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MPQ3 RST_SYNC s3 VDD VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
.ENDS

.SUBCKT irqsync_rstsync3_l CLK RST_B RST_SYNC_B VDD VSS
*.PININFO CLK:I RST_B:I RST_SYNC_B:O VDD:B VSS:B
* tie-high: diode-connected NMOS holds tx near VTN; the PMOS drives d1 to VDD
MNT tx tx VSS VSS sg13_lv_nmos m=1 w=360.00n l=130.00n ng=1
MPT d1 tx VDD VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
* reset/set input inverter: rst = inv(RST_B)
MNI rst RST_B VSS VSS sg13_lv_nmos m=1 w=360.00n l=130.00n ng=1
MPI rst RST_B VDD VDD sg13_lv_pmos m=1 w=540.00n l=130.00n ng=1
* clock generator: cn = NOR2(CLK, rst), cp = inv(cn); rst=1 holds cn=0, cp=1
MNC1 cn CLK VSS VSS sg13_lv_nmos m=1 w=450.00n l=130.00n ng=1
MNC2 cn rst VSS VSS sg13_lv_nmos m=1 w=450.00n l=130.00n ng=1
MPC1 cnx CLK VDD VDD sg13_lv_pmos m=1 w=1200.00n l=130.00n ng=1
MPC2 cn rst cnx VDD sg13_lv_pmos m=1 w=1200.00n l=130.00n ng=1
MNC3 cp cn VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MPC3 cp cn VDD VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
* stage 1: data d1 -> db1, write TGs (N cn, P cp), master pair m1/mb1, slave s1/sb1/f1, output q1
MND1 db1 d1 VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MPD1 db1 d1 VDD VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
MNW1_1 m1 cn d1 VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MPW1_1 m1 cp d1 VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
MNW2_1 mb1 cn db1 VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MPW2_1 mb1 cp db1 VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
MNM1_1 mb1 m1 VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MPM1_1 mb1 m1 VDD VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
MNM2_1 m1 mb1 VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MPM2_1 m1 mb1 VDD VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
MNR1 m1 rst VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MNS1_1 s1 cp mb1 VSS sg13_lv_nmos m=1 w=360.00n l=130.00n ng=1
MPS1_1 s1 cn mb1 VDD sg13_lv_pmos m=1 w=540.00n l=130.00n ng=1
MNS2_1 sb1 s1 VSS VSS sg13_lv_nmos m=1 w=360.00n l=130.00n ng=1
MPS2_1 sb1 s1 VDD VDD sg13_lv_pmos m=1 w=540.00n l=130.00n ng=1
MNS3_1 f1 sb1 VSS VSS sg13_lv_nmos m=1 w=360.00n l=130.00n ng=1
MPS3_1 f1 sb1 VDD VDD sg13_lv_pmos m=1 w=540.00n l=130.00n ng=1
MNS4_1 s1 cn f1 VSS sg13_lv_nmos m=1 w=360.00n l=130.00n ng=1
MPS4_1 s1 cp f1 VDD sg13_lv_pmos m=1 w=540.00n l=130.00n ng=1
MNQ1 q1 s1 VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MPQ1 q1 s1 VDD VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
* stage 2: data q1 -> db2, write TGs (N cn, P cp), master pair m2/mb2, slave s2/sb2/f2, output q2
MND2 db2 q1 VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MPD2 db2 q1 VDD VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
MNW1_2 m2 cn q1 VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MPW1_2 m2 cp q1 VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
MNW2_2 mb2 cn db2 VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MPW2_2 mb2 cp db2 VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
MNM1_2 mb2 m2 VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MPM1_2 mb2 m2 VDD VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
MNM2_2 m2 mb2 VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MPM2_2 m2 mb2 VDD VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
MNR2 m2 rst VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MNS1_2 s2 cp mb2 VSS sg13_lv_nmos m=1 w=360.00n l=130.00n ng=1
MPS1_2 s2 cn mb2 VDD sg13_lv_pmos m=1 w=540.00n l=130.00n ng=1
MNS2_2 sb2 s2 VSS VSS sg13_lv_nmos m=1 w=360.00n l=130.00n ng=1
MPS2_2 sb2 s2 VDD VDD sg13_lv_pmos m=1 w=540.00n l=130.00n ng=1
MNS3_2 f2 sb2 VSS VSS sg13_lv_nmos m=1 w=360.00n l=130.00n ng=1
MPS3_2 f2 sb2 VDD VDD sg13_lv_pmos m=1 w=540.00n l=130.00n ng=1
MNS4_2 s2 cn f2 VSS sg13_lv_nmos m=1 w=360.00n l=130.00n ng=1
MPS4_2 s2 cp f2 VDD sg13_lv_pmos m=1 w=540.00n l=130.00n ng=1
MNQ2 q2 s2 VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MPQ2 q2 s2 VDD VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
* stage 3: data q2 -> db3, write TGs (N cn, P cp), master pair m3/mb3, slave s3/sb3/f3, output RST_SYNC_B
MND3 db3 q2 VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MPD3 db3 q2 VDD VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
MNW1_3 m3 cn q2 VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MPW1_3 m3 cp q2 VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
MNW2_3 mb3 cn db3 VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MPW2_3 mb3 cp db3 VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
MNM1_3 mb3 m3 VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MPM1_3 mb3 m3 VDD VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
MNM2_3 m3 mb3 VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MPM2_3 m3 mb3 VDD VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
MNR3 m3 rst VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MNS1_3 s3 cp mb3 VSS sg13_lv_nmos m=1 w=360.00n l=130.00n ng=1
MPS1_3 s3 cn mb3 VDD sg13_lv_pmos m=1 w=540.00n l=130.00n ng=1
MNS2_3 sb3 s3 VSS VSS sg13_lv_nmos m=1 w=360.00n l=130.00n ng=1
MPS2_3 sb3 s3 VDD VDD sg13_lv_pmos m=1 w=540.00n l=130.00n ng=1
MNS3_3 f3 sb3 VSS VSS sg13_lv_nmos m=1 w=360.00n l=130.00n ng=1
MPS3_3 f3 sb3 VDD VDD sg13_lv_pmos m=1 w=540.00n l=130.00n ng=1
MNS4_3 s3 cn f3 VSS sg13_lv_nmos m=1 w=360.00n l=130.00n ng=1
MPS4_3 s3 cp f3 VDD sg13_lv_pmos m=1 w=540.00n l=130.00n ng=1
MNQ3 RST_SYNC_B s3 VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MPQ3 RST_SYNC_B s3 VDD VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
.ENDS

* irqsync_tap: no devices; keeps the rails, NWell and pSD continuous and ties NWell to VDD, substrate to VSS.
.SUBCKT irqsync_tap VDD VSS
*.PININFO VDD:B VSS:B
.ENDS

* irqsync_tiehi: tie-high. A diode-connected NMOS holds X near VTN; X turns on the PMOS that
* drives L_HI to VDD, so no gate of the design connects to a rail. Written by hand from the circuit.
.SUBCKT irqsync_tiehi L_HI VDD VSS
*.PININFO L_HI:O VDD:B VSS:B
MN0 X X VSS VSS sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MP0 L_HI X VDD VDD sg13_lv_pmos m=1 w=640.00n l=130.00n ng=1
.ENDS

* irqsync_tielo: tie-low. A diode-connected PMOS holds Y near VDD-|VTP|; Y turns on the NMOS that
* drives L_LO to VSS, so no gate of the design connects to a rail. Written by hand from the circuit.
.SUBCKT irqsync_tielo L_LO VDD VSS
*.PININFO L_LO:O VDD:B VSS:B
MN0 L_LO Y VSS VSS sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MP0 Y Y VDD VDD sg13_lv_pmos m=1 w=640.00n l=130.00n ng=1
.ENDS

.SUBCKT irqsync_togglesync CLK T RESET_B P VDD VSS
*.PININFO CLK:I T:I RESET_B:I P:O VDD:B VSS:B
* reset/set input inverter: rst = inv(RESET_B)
MNI rst RESET_B VSS VSS sg13_lv_nmos m=1 w=360.00n l=130.00n ng=1
MPI rst RESET_B VDD VDD sg13_lv_pmos m=1 w=540.00n l=130.00n ng=1
* clock generator: cn = NOR2(CLK, rst), cp = inv(cn); rst=1 holds cn=0, cp=1
MNC1 cn CLK VSS VSS sg13_lv_nmos m=1 w=450.00n l=130.00n ng=1
MNC2 cn rst VSS VSS sg13_lv_nmos m=1 w=450.00n l=130.00n ng=1
MPC1 cnx CLK VDD VDD sg13_lv_pmos m=1 w=1200.00n l=130.00n ng=1
MPC2 cn rst cnx VDD sg13_lv_pmos m=1 w=1200.00n l=130.00n ng=1
MNC3 cp cn VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MPC3 cp cn VDD VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
* stage 1: data T -> db1, write TGs (N cn, P cp), master pair m1/mb1, slave s1/sb1/f1, output q1
MND1 db1 T VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MPD1 db1 T VDD VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
MNW1_1 m1 cn T VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MPW1_1 m1 cp T VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
MNW2_1 mb1 cn db1 VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MPW2_1 mb1 cp db1 VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
MNM1_1 mb1 m1 VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MPM1_1 mb1 m1 VDD VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
MNM2_1 m1 mb1 VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MPM2_1 m1 mb1 VDD VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
MNR1 m1 rst VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MNS1_1 s1 cp mb1 VSS sg13_lv_nmos m=1 w=360.00n l=130.00n ng=1
MPS1_1 s1 cn mb1 VDD sg13_lv_pmos m=1 w=540.00n l=130.00n ng=1
MNS2_1 sb1 s1 VSS VSS sg13_lv_nmos m=1 w=360.00n l=130.00n ng=1
MPS2_1 sb1 s1 VDD VDD sg13_lv_pmos m=1 w=540.00n l=130.00n ng=1
MNS3_1 f1 sb1 VSS VSS sg13_lv_nmos m=1 w=360.00n l=130.00n ng=1
MPS3_1 f1 sb1 VDD VDD sg13_lv_pmos m=1 w=540.00n l=130.00n ng=1
MNS4_1 s1 cn f1 VSS sg13_lv_nmos m=1 w=360.00n l=130.00n ng=1
MPS4_1 s1 cp f1 VDD sg13_lv_pmos m=1 w=540.00n l=130.00n ng=1
MNQ1 q1 s1 VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MPQ1 q1 s1 VDD VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
* stage 2: data q1 -> db2, write TGs (N cn, P cp), master pair m2/mb2, slave s2/sb2/f2, output q2
MND2 db2 q1 VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MPD2 db2 q1 VDD VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
MNW1_2 m2 cn q1 VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MPW1_2 m2 cp q1 VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
MNW2_2 mb2 cn db2 VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MPW2_2 mb2 cp db2 VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
MNM1_2 mb2 m2 VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MPM1_2 mb2 m2 VDD VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
MNM2_2 m2 mb2 VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MPM2_2 m2 mb2 VDD VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
MNR2 m2 rst VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MNS1_2 s2 cp mb2 VSS sg13_lv_nmos m=1 w=360.00n l=130.00n ng=1
MPS1_2 s2 cn mb2 VDD sg13_lv_pmos m=1 w=540.00n l=130.00n ng=1
MNS2_2 sb2 s2 VSS VSS sg13_lv_nmos m=1 w=360.00n l=130.00n ng=1
MPS2_2 sb2 s2 VDD VDD sg13_lv_pmos m=1 w=540.00n l=130.00n ng=1
MNS3_2 f2 sb2 VSS VSS sg13_lv_nmos m=1 w=360.00n l=130.00n ng=1
MPS3_2 f2 sb2 VDD VDD sg13_lv_pmos m=1 w=540.00n l=130.00n ng=1
MNS4_2 s2 cn f2 VSS sg13_lv_nmos m=1 w=360.00n l=130.00n ng=1
MPS4_2 s2 cp f2 VDD sg13_lv_pmos m=1 w=540.00n l=130.00n ng=1
MNQ2 q2 s2 VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MPQ2 q2 s2 VDD VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
* stage 3: data q2 -> db3, write TGs (N cn, P cp), master pair m3/mb3, slave s3/sb3/f3, output q3
MND3 db3 q2 VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MPD3 db3 q2 VDD VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
MNW1_3 m3 cn q2 VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MPW1_3 m3 cp q2 VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
MNW2_3 mb3 cn db3 VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MPW2_3 mb3 cp db3 VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
MNM1_3 mb3 m3 VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MPM1_3 mb3 m3 VDD VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
MNM2_3 m3 mb3 VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MPM2_3 m3 mb3 VDD VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
MNR3 m3 rst VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MNS1_3 s3 cp mb3 VSS sg13_lv_nmos m=1 w=360.00n l=130.00n ng=1
MPS1_3 s3 cn mb3 VDD sg13_lv_pmos m=1 w=540.00n l=130.00n ng=1
MNS2_3 sb3 s3 VSS VSS sg13_lv_nmos m=1 w=360.00n l=130.00n ng=1
MPS2_3 sb3 s3 VDD VDD sg13_lv_pmos m=1 w=540.00n l=130.00n ng=1
MNS3_3 f3 sb3 VSS VSS sg13_lv_nmos m=1 w=360.00n l=130.00n ng=1
MPS3_3 f3 sb3 VDD VDD sg13_lv_pmos m=1 w=540.00n l=130.00n ng=1
MNS4_3 s3 cn f3 VSS sg13_lv_nmos m=1 w=360.00n l=130.00n ng=1
MPS4_3 s3 cp f3 VDD sg13_lv_pmos m=1 w=540.00n l=130.00n ng=1
MNQ3 q3 s3 VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MPQ3 q3 s3 VDD VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
* P = q2 XOR q3: xb = q3 ? q2 : f2 (f2 = s2 = !q2, driven, not the storage node), P = inv(xb)
MNX1 xb q3 q2 VSS sg13_lv_nmos m=1 w=360.00n l=130.00n ng=1
MPX1 xb s3 q2 VDD sg13_lv_pmos m=1 w=540.00n l=130.00n ng=1
MNX2 xb s3 f2 VSS sg13_lv_nmos m=1 w=360.00n l=130.00n ng=1
MPX2 xb q3 f2 VDD sg13_lv_pmos m=1 w=540.00n l=130.00n ng=1
MNP P xb VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MPP P xb VDD VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
.ENDS
