"""Measurement code for the baseband biquad: raw files, tone gain and THD, corners, gm/ID tables."""
