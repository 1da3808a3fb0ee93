"""Measurements for the olarx benches."""
