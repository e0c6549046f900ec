"""Measurement and netlist helpers of the itaki-filter testbenches."""
