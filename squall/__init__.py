"""Measurement and model code of squall-sampler."""
