"""Measurements and bench post-processing of the lecbiquad filter."""
