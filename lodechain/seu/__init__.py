"""Upset (SEU/MNU) sweep on latch netlists: hand CDL first, extracted netlists when they exist.

Modules: netlist (read a .SUBCKT, expose internal nets as ports), ngspice (run decks with the kit
models, parse measurements), bench (functional and strike benches), sweep (cases, classes, parallel
runs, CSV/summary), qcrit (bisection), spacing (Activ distances from the layout).
"""
