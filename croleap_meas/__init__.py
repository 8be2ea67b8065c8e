"""Measurements for the Croleap benches: lock-in, cutoff, attenuation, HD3, noise, phase margin."""
