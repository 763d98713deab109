"""Measurement code for cicada-sar: weighted sum, endpoint and sine fits, spectra."""

FULL_SCALE_V = 2.4
CODES = 1024
LSB_V = FULL_SCALE_V / CODES
