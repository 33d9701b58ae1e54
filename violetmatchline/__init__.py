"""Measurement library for the violetmatchline testbenches."""
