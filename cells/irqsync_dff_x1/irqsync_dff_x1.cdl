************************************************************************
* irqsync_dff_x1: high-gain rising-edge master/slave D flip-flop (no reset).
* Written from the circuit (never extracted from a layout).
*
* Clock buffer  CLK -> cn -> cp (one small CLK load; local complementary clocks).
* Data          D -> db; the master is written differentially: TG D->m and TG db->mb,
*               both on while CLK is low (NMOS gate cn, PMOS gate cp).
* Master        m / mb: an unclocked cross-coupled inverter pair at 2x unit. It is the latch that
*               resolves a metastable sample at the rising edge, so it has no clocked device in its
*               loop and carries only the two write TGs and the slave's input TG (light loading).
* Slave         TG mb->s on while CLK is high; s -> sb -> f, TG f->s on while CLK is low closes it.
* Output        Q = inv(s): the load never touches a storage node.
* Sizing        unit NMOS 0.25u / PMOS 0.375u. Pair, write TGs, data inverter and output inverter 2x unit
*               (0.5u / 0.75u), PMOS/NMOS ratio 1.5; slave input TG and sb->f inverter 0.36u / 0.54u.
*               Sized for toggle rate (reports/flop_sizing.md): the loop CLK -> cn -> cp -> slave TG
*               -> s -> Q -> D -> master write is shortened by a strong clock input inverter
*               (0.72u / 0.75u, ratio 1.04: a wider PMOS would need a second finger), the cp inverter
*               at 0.5u / 0.75u and a light s: slave inverter s->sb 0.30u / 0.33u (ratio 1.1),
*               feedback TG 0.30u / 0.42u (ratio 1.4). The slave input TG stays at unit size: wider, it
*               loads mb while the master resolves (tau +4 %).
*               Extracted (Magic RC) at typ: max toggle 1.31x, tau 0.54x of sg13g2_dfrbp_1
*               figures (1.07x / 0.54x with the clock buffer and slave at 0.36u / 0.54u);
*               clk->Q (50 ps slew, 5 fF) rise 182.4 ps, fall 161.7 ps.
************************************************************************
.SUBCKT irqsync_dff_x1 CLK D Q VDD VSS
*.PININFO CLK:I D:I Q:O VDD:B VSS:B
* clock buffer
MNC1 cn CLK VSS VSS sg13_lv_nmos m=1 w=720.00n l=130.00n ng=1
MPC1 cn CLK VDD VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
MNC2 cp cn VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MPC2 cp cn VDD VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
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
MNS2 sb s VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MPS2 sb s VDD VDD sg13_lv_pmos m=1 w=330.00n l=130.00n ng=1
MNS3 f sb VSS VSS sg13_lv_nmos m=1 w=360.00n l=130.00n ng=1
MPS3 f sb VDD VDD sg13_lv_pmos m=1 w=540.00n l=130.00n ng=1
MNS4 s cn f VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MPS4 s cp f VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
* output inverter
MNQ Q s VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MPQ Q s VDD VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
.ENDS
