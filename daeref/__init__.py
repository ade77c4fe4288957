"""Daeref: measurement, sizing and model code of the 400 mV buffered bandgap reference."""
