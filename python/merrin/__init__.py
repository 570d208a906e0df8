"""Measurement scripts of the Merrin converter."""
