"""Measurement and calibration code of the ringsampler channel."""

__version__ = "0.1.0"
