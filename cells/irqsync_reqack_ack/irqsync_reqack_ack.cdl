************************************************************************
* irqsync_reqack_ack: acknowledge side of the four-phase req/ack handshake synchroniser pair (clock B).
*               REQ (from irqsync_reqack_req, clock A) is synchronised by 2 stages (q1, q2); a third flop
*               gives ACK = q2 one CLK later, so ACK is a flop output (cannot glitch) and follows REQ
*               (rises after REQ rises, falls after REQ falls: the four phases).  VALID = q2 AND NOT ACK:
*               one CLK cycle high for each new request; the receiver captures the held data then.
*               RESET_B low (asynchronous) clears every stage: ACK = 0, VALID = 0.
* Written from irqsync_redge.cdl (never extracted from a layout): the same circuit with D = REQ,
*               P = VALID and its third stage's output q3 brought out as ACK.
*
* Clock gen     rst = inv(RESET_B); cn = NOR2(CLK, rst); cp = inv(cn).
* Output        VALID = NOR2(db3, ACK): db3 = inv(q2) is stage 3's data inverter, so no storage node is loaded.
* Stage i       the irqsync_dff_x1 stage plus ONE NMOS m<i> -> VSS, gate rst.  Chain: d<i+1> = q<i>, q3 = ACK.
* Sizing        as irqsync_redge: unit NMOS 0.25u / PMOS 0.375u, PMOS/NMOS 1.5 but the cp driver (0.5u / 1.2u)
*               and the NOR2 (series PMOS 1.2u each, the row limit; parallel NMOS 0.30u, the narrowest
*               Activ holding a contact).
************************************************************************
.SUBCKT irqsync_reqack_ack ACK VALID CLK REQ RESET_B VDD VSS
*.PININFO CLK:I REQ:I RESET_B:I ACK:O VALID:O VDD:B VSS:B
* clock generator: rst = inv(RESET_B); cn = NOR2(CLK, rst); cp = inv(cn). rst=1 holds cn=0, cp=1
MNI rst RESET_B VSS VSS sg13_lv_nmos m=1 w=360.00n l=130.00n ng=1
MPI rst RESET_B VDD VDD sg13_lv_pmos m=1 w=540.00n l=130.00n ng=1
MNA cn CLK VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MNB cn rst VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MPA nx CLK VDD VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
MPB cn rst nx VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
MNC cp cn VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MPC cp cn VDD VDD sg13_lv_pmos m=1 w=1200.00n l=130.00n ng=1
* stage 1: data REQ -> db1, write TGs (N cn, P cp), master pair m1/mb1, slave s1/sb1/f1, output q1
MND1 db1 REQ VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MPD1 db1 REQ VDD VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
MNW11 m1 cn REQ VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MPW11 m1 cp REQ VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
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
* stage 3: data q2 -> db3, write TGs (N cn, P cp), master pair m3/mb3, slave s3/sb3/f3, output q3 = ACK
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
MNQ3 ACK s3 VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MPQ3 ACK s3 VDD VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
* VALID = q2 AND NOT ACK = NOR2(db3, ACK), db3 = !q2
MNP1 VALID db3 VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MNP2 VALID ACK VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MPP1 px ACK VDD VDD sg13_lv_pmos m=1 w=1200.00n l=130.00n ng=1
MPP2 VALID db3 px VDD sg13_lv_pmos m=1 w=1200.00n l=130.00n ng=1
.ENDS
