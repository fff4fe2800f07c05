"""Sizing tool for the cascode_driver block on ihp-sg13g2."""
