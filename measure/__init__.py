"""Measurement code for the suwtof benches."""
