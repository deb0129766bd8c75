"""Measurement and model code of the Firkick cold-start charge pump."""
