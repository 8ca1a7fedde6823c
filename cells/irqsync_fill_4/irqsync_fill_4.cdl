* irqsync_fill_4: no devices; keeps the rails, NWell and pSD continuous.
.SUBCKT irqsync_fill_4 VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
