"""Bench drivers and measurements of the hawsegsar converter."""
