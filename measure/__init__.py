"""Waveform measurements for the smidgen-wake benches."""
