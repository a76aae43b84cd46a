"""Measurement code of the Catsy LO generator."""
