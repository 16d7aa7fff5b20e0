"""Wrappers around the kit's own DRC and LVS runners; results read from .lyrdb / .lvsdb, never exit codes alone."""
