"""Simulation: the benches, the characteriser and their ngspice runs."""
