"""Lode-Chain: a standard-cell generator for IHP SG13G2 (rules -> primitives -> cells -> views -> checks)."""
