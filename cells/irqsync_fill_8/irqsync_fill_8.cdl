* irqsync_fill_8: no devices; keeps the rails, NWell and pSD continuous.
.SUBCKT irqsync_fill_8 VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
