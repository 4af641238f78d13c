"""Measurement code for the peakrange-pa benches."""
