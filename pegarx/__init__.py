"""Measurements, production trim and bench drivers for the Pegarx receiver."""
