* lode_fill_4: 4-site filler, rings and rails only, no devices. Hand-written schematic.
.SUBCKT lode_fill_4 VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
