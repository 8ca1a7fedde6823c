* Own test input: the x1 with a second output inverter on Q (tests/test_constraint_donor.py)
.SUBCKT irqsync_demo_x2 CLK D Q VDD VSS
MN1 s CLK D VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MP1 s CLK D VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
MNQ Q s VSS VSS sg13_lv_nmos m=1 w=720.00n l=130.00n ng=1
MPQ Q s VDD VDD sg13_lv_pmos m=1 w=800.00n l=130.00n ng=1
MNQ2 Q s VSS VSS sg13_lv_nmos m=1 w=720.00n l=130.00n ng=1
MPQ2 Q s VDD VDD sg13_lv_pmos m=1 w=800.00n l=130.00n ng=1
.ENDS
