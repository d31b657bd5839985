"""Stabaud bench helpers: PRBS generators, SPICE text for the bench sources, and an ngspice runner."""
