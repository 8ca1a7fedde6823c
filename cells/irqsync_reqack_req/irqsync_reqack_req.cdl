************************************************************************
* irqsync_reqack_req: request side of the four-phase req/ack handshake synchroniser pair (clock A).
*               REQ is a flop (REQ <= SEND on each rising CLK): the signal that crosses to the other
*               clock is never a gate output, so it cannot glitch.  ACK (from irqsync_reqack_ack, clock B)
*               is synchronised by 2 stages to ACK_S.  RESET_B low (asynchronous) clears REQ and ACK_S.
*               Four-phase protocol (the sender's next-state logic, one gate outside the cell):
*               SEND = ~ACK_S & (REQ | START): REQ rises on START, holds until ACK_S, then falls; a new
*               request waits for ACK_S low.  Data to the other side is held from REQ rising to ACK_S.
* Written from irqsync_sync3r_x1.cdl (never extracted from a layout): its stages 1, 2 are the ACK
*               synchroniser (d1 = ACK, q2 = ACK_S), its stage 3 is the REQ flop with its data from the
*               SEND pin instead of q2.
*
* Clock gen     rst = inv(RESET_B); cn = NOR2(CLK, rst); cp = inv(cn). While RESET_B is low, cn=0 and
*               cp=1: every master is closed to its data, every slave is open.
* Stage i       the irqsync_dff_x1 stage (D->db, write TGs, unclocked master pair m/mb, slave TG,
*               s -> sb -> f, feedback TG, output inverter) plus ONE NMOS m<i> -> VSS, gate rst.
* Sizing        as irqsync_sync3r_x1: unit NMOS 0.25u / PMOS 0.375u, PMOS/NMOS 1.5 in every inverter and
*               TG but the cp driver (0.5u / 1.2u); pair, write TGs, data and output inverters 0.5u / 0.75u;
*               slave 0.36u / 0.54u; NOR2 0.5u NMOS, 0.75u series PMOS; rst inverter 0.36u / 0.54u;
*               rst pull-downs 0.5u.
************************************************************************
.SUBCKT irqsync_reqack_req REQ ACK_S CLK SEND ACK RESET_B VDD VSS
*.PININFO CLK:I SEND:I ACK:I RESET_B:I REQ:O ACK_S:O VDD:B VSS:B
* clock generator
MNI rst RESET_B VSS VSS sg13_lv_nmos m=1 w=360.00n l=130.00n ng=1
MPI rst RESET_B VDD VDD sg13_lv_pmos m=1 w=540.00n l=130.00n ng=1
MNA cn CLK VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MNB cn rst VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MPA nx CLK VDD VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
MPB cn rst nx VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
MNC cp cn VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MPC cp cn VDD VDD sg13_lv_pmos m=1 w=1200.00n l=130.00n ng=1
* stage 1 (ACK synchroniser, d1 = ACK): data inverter, write TGs (on while CLK low), unclocked master pair
MND1 db1 ACK VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MPD1 db1 ACK VDD VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
MNW11 m1 cn ACK VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MPW11 m1 cp ACK VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
MNW21 mb1 cn db1 VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MPW21 mb1 cp db1 VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
MNM11 mb1 m1 VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MPM11 mb1 m1 VDD VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
MNM21 m1 mb1 VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MPM21 m1 mb1 VDD VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
* stage 1 reset: pulls m1 low (the pair flips mb1 high, the open slave gives q1=0)
MNR1 m1 rst VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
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
* stage 2 (output ACK_S): data inverter, write TGs (on while CLK low), unclocked master pair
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
* stage 2 reset: pulls m2 low (the pair flips mb2 high, the open slave gives q2=0)
MNR2 m2 rst VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
* stage 2 slave: TG mb->s (on while CLK high), s -> sb -> f, feedback TG f->s
MNS12 s2 cp mb2 VSS sg13_lv_nmos m=1 w=360.00n l=130.00n ng=1
MPS12 s2 cn mb2 VDD sg13_lv_pmos m=1 w=540.00n l=130.00n ng=1
MNS22 sb2 s2 VSS VSS sg13_lv_nmos m=1 w=360.00n l=130.00n ng=1
MPS22 sb2 s2 VDD VDD sg13_lv_pmos m=1 w=540.00n l=130.00n ng=1
MNS32 f2 sb2 VSS VSS sg13_lv_nmos m=1 w=360.00n l=130.00n ng=1
MPS32 f2 sb2 VDD VDD sg13_lv_pmos m=1 w=540.00n l=130.00n ng=1
MNS42 s2 cn f2 VSS sg13_lv_nmos m=1 w=360.00n l=130.00n ng=1
MPS42 s2 cp f2 VDD sg13_lv_pmos m=1 w=540.00n l=130.00n ng=1
* stage 2 output inverter: ACK_S
MNQ2 ACK_S s2 VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MPQ2 ACK_S s2 VDD VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
* stage 3 (the REQ flop, data SEND): data inverter, write TGs (on while CLK low), unclocked master pair
MND3 db3 SEND VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MPD3 db3 SEND VDD VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
MNW13 m3 cn SEND VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MPW13 m3 cp SEND VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
MNW23 mb3 cn db3 VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MPW23 mb3 cp db3 VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
MNM13 mb3 m3 VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MPM13 mb3 m3 VDD VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
MNM23 m3 mb3 VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MPM23 m3 mb3 VDD VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
* stage 3 reset: pulls m3 low (the pair flips mb3 high, the open slave gives q3=0)
MNR3 m3 rst VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
* stage 3 slave: TG mb->s (on while CLK high), s -> sb -> f, feedback TG f->s
MNS13 s3 cp mb3 VSS sg13_lv_nmos m=1 w=360.00n l=130.00n ng=1
MPS13 s3 cn mb3 VDD sg13_lv_pmos m=1 w=540.00n l=130.00n ng=1
MNS23 sb3 s3 VSS VSS sg13_lv_nmos m=1 w=360.00n l=130.00n ng=1
MPS23 sb3 s3 VDD VDD sg13_lv_pmos m=1 w=540.00n l=130.00n ng=1
MNS33 f3 sb3 VSS VSS sg13_lv_nmos m=1 w=360.00n l=130.00n ng=1
MPS33 f3 sb3 VDD VDD sg13_lv_pmos m=1 w=540.00n l=130.00n ng=1
MNS43 s3 cn f3 VSS sg13_lv_nmos m=1 w=360.00n l=130.00n ng=1
MPS43 s3 cp f3 VDD sg13_lv_pmos m=1 w=540.00n l=130.00n ng=1
* stage 3 output inverter: REQ
MNQ3 REQ s3 VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MPQ3 REQ s3 VDD VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
.ENDS
