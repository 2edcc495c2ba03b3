"""Equation model of the converter: the sympy derivation, its numpy fast form, screens and proof."""
