"""Extraction (klayout-pex 2.5D RC) and ngspice characterization of Lode-Chain cells."""
