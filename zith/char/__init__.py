"""Characterisation: the ngspice runner, benches, tables."""
