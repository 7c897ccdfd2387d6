"""Trim sequencer benches."""
