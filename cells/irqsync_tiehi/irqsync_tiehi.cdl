* irqsync_tiehi: tie-high. A diode-connected NMOS holds X near VTN; X turns on the PMOS that
* drives L_HI to VDD, so no gate of the design connects to a rail. Written from the circuit.
.SUBCKT irqsync_tiehi L_HI VDD VSS
*.PININFO L_HI:O VDD:B VSS:B
MN0 X X VSS VSS sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MP0 L_HI X VDD VDD sg13_lv_pmos m=1 w=640.00n l=130.00n ng=1
.ENDS
