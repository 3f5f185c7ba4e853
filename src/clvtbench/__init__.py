"""Regression bench for sky130 stage timing over supply and temperature."""
