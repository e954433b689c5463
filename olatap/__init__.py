"""Measurements and plots of the olatap delay tap."""
