"""Extraction (klayout-pex 2.5D RC) and ngspice characterization of Lode-Chain cells."""


def seq_supported() -> set[str]:
    """Sequential kinds the characterizer handles (lodechain.char.seq adds them when present)."""
    try:
        from . import celem, seq
    except ImportError:
        return set()
    return set(seq.KINDS) | set(celem.KINDS)
