* irqsync_fill_1: no devices; keeps the rails, NWell and pSD continuous.
.SUBCKT irqsync_fill_1 VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
