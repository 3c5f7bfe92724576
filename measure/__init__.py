"""Measurements on the files that the benches write."""
