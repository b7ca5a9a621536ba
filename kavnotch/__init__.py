"""Measurement and loop code of the kavnotch_sdm modulator."""
