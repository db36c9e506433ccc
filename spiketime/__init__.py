"""Measurement, trim and bench code of the spiketime-activator unit."""
