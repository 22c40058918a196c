"""Measurement code of the sorrel-loop benches."""
