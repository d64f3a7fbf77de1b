"""Azomid: sizing of inverter-type RF amplifiers on IHP SG13G2."""
