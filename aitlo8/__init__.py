"""Measurement code shared by the aitlo8 benches."""
