* irqsync_tielo: tie-low. A diode-connected PMOS holds Y near VDD-|VTP|; Y turns on the NMOS that
* drives L_LO to VSS, so no gate of the design connects to a rail. Written from the circuit.
.SUBCKT irqsync_tielo L_LO VDD VSS
*.PININFO L_LO:O VDD:B VSS:B
MN0 L_LO Y VSS VSS sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MP0 Y Y VDD VDD sg13_lv_pmos m=1 w=640.00n l=130.00n ng=1
.ENDS
