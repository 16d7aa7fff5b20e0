* lode_tap: well and substrate ties only, no devices. Hand-written schematic.
.SUBCKT lode_tap VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
