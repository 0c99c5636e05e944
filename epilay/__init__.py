"""Epilay: SKY130 row cells from hand-written SPICE subcircuits."""
