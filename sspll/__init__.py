"""Measurement code of the sub-sampling synthesizer."""
