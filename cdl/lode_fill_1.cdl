* lode_fill_1: 1-site filler, rings and rails only, no devices. Hand-written schematic.
.SUBCKT lode_fill_1 VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
