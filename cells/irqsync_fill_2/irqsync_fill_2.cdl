* irqsync_fill_2: no devices; keeps the rails, NWell and pSD continuous.
.SUBCKT irqsync_fill_2 VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
