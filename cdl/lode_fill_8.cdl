* lode_fill_8: 8-site filler, rings and rails only, no devices. Hand-written schematic.
.SUBCKT lode_fill_8 VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
