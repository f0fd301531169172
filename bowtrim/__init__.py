"""Measurement, channel and bench support for the bowtrim die-to-die lane."""
