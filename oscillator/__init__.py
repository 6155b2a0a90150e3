"""Measurement and trim code of the SPRY-QUADRATURE oscillator."""
