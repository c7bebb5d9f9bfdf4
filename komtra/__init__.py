"""Measurement and design code of the Komtra PLL."""
