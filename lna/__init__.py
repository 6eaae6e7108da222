"""Measurement and model code of the 2.4 GHz LNA."""
