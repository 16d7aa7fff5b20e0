* lode_fill_2: 2-site filler, rings and rails only, no devices. Hand-written schematic.
.SUBCKT lode_fill_2 VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
