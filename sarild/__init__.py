"""Sarild design scripts: bench drivers, measurements and the loop model."""
