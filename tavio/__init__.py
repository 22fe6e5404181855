"""Tavio measurement code: figures from the transients of the benches."""
