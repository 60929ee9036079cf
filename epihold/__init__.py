"""Measurement and model code of the epihold readout channel."""
