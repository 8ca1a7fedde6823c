* irqsync_tap: no devices; keeps the rails, NWell and pSD continuous and ties NWell to VDD, substrate to VSS.
.SUBCKT irqsync_tap VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
