************************************************************************
* irqsync_dff_x1: high-gain rising-edge master/slave D flip-flop (no reset), Cells v2.
* Written from the circuit in the README, Cells (never extracted from a layout).
*
* Clock buffer  CLK -> cn -> cp. In the layout cn runs on a GatPoly line along the top edge, cp along
*               the bottom (no shape above Metal1).
* Data          D reaches one small gate only: D -> db -> dt (two inverters).
* Master        m / mb: an unclocked cross-coupled inverter pair, written while CLK is low by two
*               NMOS stacks, each a clock device (gate cn) in series with a data device: m is pulled
*               low when D is 0 (data gate db), mb when D is 1 (data gate dt). The stacks pull down
*               only, so the write never fights a driver through a pass gate, and each adds one small
*               drain to its node: no clocked device in the pair's loop.
* Slave         TG mb -> s, on while CLK is high (NMOS gate cp, PMOS gate cn); s -> sb, and a keeper
*               sb -> s on while CLK is low: an NMOS stack (clock gate cn) and a PMOS stack (clock
*               gate cp), each in a row of its own so that its clock stripe reaches its line.
* Output        Q = inv(s): the load never touches a storage node.
* Sizing        pair 0.5u / 0.54u; write stacks 0.72u (m) and 0.96u (mb); slave TG 0.5u / 0.75u; slave inverter
*               0.3u / 0.33u, keeper stacks 0.3u (NMOS) / 0.33u (PMOS); output 0.72u / 0.8u; data
*               inverters 0.33u / 0.6u (D) and 0.5u / 0.8u; clock inverters 0.9u / 0.96u (CLK) and
*               0.68u / 0.9u (cn -> cp). Chosen on the extracted layout with
*               `python -m irqsync.char.sizing --m1 --cq --tau` (reports/flop_sizing.md).
*               PMOS/NMOS ratio about 1.1: a stronger pair PMOS slows the NMOS-stack write.
*               Extracted (Magic RC) at typ: clk->Q (50 ps slew, 5 fF) rise 168.6 ps, fall 175.0 ps.
************************************************************************
.SUBCKT irqsync_dff_x1 Q CLK D VDD VSS
*.PININFO CLK:I D:I Q:O VDD:B VSS:B
* clock buffer
MNC1 cn CLK VSS VSS sg13_lv_nmos m=1 w=900.00n l=130.00n ng=1
MPC1 cn CLK VDD VDD sg13_lv_pmos m=1 w=960.00n l=130.00n ng=1
MNC2 cp cn VSS VSS sg13_lv_nmos m=1 w=680.00n l=130.00n ng=1
MPC2 cp cn VDD VDD sg13_lv_pmos m=1 w=900.00n l=130.00n ng=1
* data inverters D -> db -> dt
MND db D VSS VSS sg13_lv_nmos m=1 w=330.00n l=130.00n ng=1
MPD db D VDD VDD sg13_lv_pmos m=1 w=600.00n l=130.00n ng=1
MNB dt db VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MPB dt db VDD VDD sg13_lv_pmos m=1 w=800.00n l=130.00n ng=1
* master write stacks (on while CLK is low: clock devices gate cn)
MNWC1 m cn wa VSS sg13_lv_nmos m=1 w=720.00n l=130.00n ng=1
MNWD1 wa db VSS VSS sg13_lv_nmos m=1 w=720.00n l=130.00n ng=1
MNWC2 mb cn wb VSS sg13_lv_nmos m=1 w=960.00n l=130.00n ng=1
MNWD2 wb dt VSS VSS sg13_lv_nmos m=1 w=960.00n l=130.00n ng=1
* master: unclocked cross-coupled pair
MNM1 mb m VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MPM1 mb m VDD VDD sg13_lv_pmos m=1 w=540.00n l=130.00n ng=1
MNM2 m mb VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MPM2 m mb VDD VDD sg13_lv_pmos m=1 w=540.00n l=130.00n ng=1
* slave input transmission gate (on while CLK is high: NMOS gate cp, PMOS gate cn)
MNS1 s cp mb VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MPS1 s cn mb VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
* slave latch: s -> sb; keeper sb -> s, on while CLK is low, as two one-row stacks
MNS2 sb s VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MPS2 sb s VDD VDD sg13_lv_pmos m=1 w=330.00n l=130.00n ng=1
MNKC s cn kn VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MNKD kn sb VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MPKC s cp kp VDD sg13_lv_pmos m=1 w=330.00n l=130.00n ng=1
MPKD kp sb VDD VDD sg13_lv_pmos m=1 w=330.00n l=130.00n ng=1
* output inverter
MNQ Q s VSS VSS sg13_lv_nmos m=1 w=720.00n l=130.00n ng=1
MPQ Q s VDD VDD sg13_lv_pmos m=1 w=800.00n l=130.00n ng=1
.ENDS
