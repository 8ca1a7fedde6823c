"""Characterisation benches (ngspice) for irqsync cells."""
