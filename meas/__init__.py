"""Measurements that the mixer-DAC benches take from ngspice results."""
