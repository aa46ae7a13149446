"""Escli measurement and netlist tools."""
