"""Sizing tool for an opamp-less SAR capacitance-to-digital converter in IHP SG13G2."""
