"""Measurements of one cell at one corner, a module a family of figures."""
