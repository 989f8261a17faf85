"""Generators of the datasheet's plots and results table."""
