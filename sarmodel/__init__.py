"""Behavioural model of cicada-sar: the charge equations of a conversion, in numpy."""
