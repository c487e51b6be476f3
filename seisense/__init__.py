"""Measurements and read-path model of the seisense SRAM macro."""
