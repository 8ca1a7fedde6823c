************************************************************************
* irqsync_dff_x1, Cells v2 candidate: the high-gain flop drawn on the Metal1-only row engine
* (irqsync/cells/flop.py, dff_m1_plan); not yet the library's cell (it waits for its
* characterisation). Written from the circuit (never extracted from a layout).
*
* Clock buffer  CLK -> cn -> cp; cn runs on a GatPoly line along the bottom edge, cp along the top.
* Data          D -> db (an inverter of its own: the pin sees one small gate), db -> dt.
* Master        m / mb: an unclocked cross-coupled inverter pair, written while CLK is low by
*               TG dt -> m and TG db -> mb (NMOS gate cn, PMOS gate cp).
* Slave         TG mb -> s on while CLK is high; s -> sb -> f, TG f -> s on while CLK is low.
* Output        Q = inv(s).
* Sizing        W in nm below; clock inverters 720/1000 and 720/900, data inverters 500/500 and
*               720/500 (their PMOS lie under a GatPoly jumper: at most 530), pair 360/540, write
*               TGs 500/750, slave input TG 720/1000, output inverter 500/800 (under the I6-I8
*               GatPoly bridge: at most 820).
************************************************************************
.SUBCKT irqsync_dff_x1 CLK D Q VDD VSS
*.PININFO CLK:I D:I Q:O VDD:B VSS:B
* clock buffer
MNC1 cn CLK VSS VSS sg13_lv_nmos m=1 w=720.00n l=130.00n ng=1
MPC1 cn CLK VDD VDD sg13_lv_pmos m=1 w=1000.00n l=130.00n ng=1
MNC2 cp cn VSS VSS sg13_lv_nmos m=1 w=720.00n l=130.00n ng=1
MPC2 cp cn VDD VDD sg13_lv_pmos m=1 w=900.00n l=130.00n ng=1
* data inverter
MND db D VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MPD db D VDD VDD sg13_lv_pmos m=1 w=500.00n l=130.00n ng=1
* master write: TG db -> mb (on while CLK is low: NMOS gate cn, PMOS gate cp)
MNW2 mb cn db VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MPW2 mb cp db VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
* second data inverter db -> dt
MNB dt db VSS VSS sg13_lv_nmos m=1 w=720.00n l=130.00n ng=1
MPB dt db VDD VDD sg13_lv_pmos m=1 w=500.00n l=130.00n ng=1
* master write: TG dt -> m (on while CLK is low)
MNW1 m cn dt VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MPW1 m cp dt VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
* master: unclocked cross-coupled pair
MNM1 mb m VSS VSS sg13_lv_nmos m=1 w=360.00n l=130.00n ng=1
MPM1 mb m VDD VDD sg13_lv_pmos m=1 w=540.00n l=130.00n ng=1
MNM2 m mb VSS VSS sg13_lv_nmos m=1 w=360.00n l=130.00n ng=1
MPM2 m mb VDD VDD sg13_lv_pmos m=1 w=540.00n l=130.00n ng=1
* slave input transmission gate (on while CLK is high: NMOS gate cp, PMOS gate cn)
MNS1 s cp mb VSS sg13_lv_nmos m=1 w=720.00n l=130.00n ng=1
MPS1 s cn mb VDD sg13_lv_pmos m=1 w=1000.00n l=130.00n ng=1
* slave latch: s -> sb -> f, feedback TG f->s on while CLK is low
MNS2 sb s VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MPS2 sb s VDD VDD sg13_lv_pmos m=1 w=330.00n l=130.00n ng=1
MNS3 f sb VSS VSS sg13_lv_nmos m=1 w=360.00n l=130.00n ng=1
MPS3 f sb VDD VDD sg13_lv_pmos m=1 w=520.00n l=130.00n ng=1
MNS4 s cn f VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MPS4 s cp f VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
* output inverter
MNQ Q s VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MPQ Q s VDD VDD sg13_lv_pmos m=1 w=800.00n l=130.00n ng=1
.ENDS
