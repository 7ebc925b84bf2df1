"""Tauquad phase interpolator: measurement, model and bench drivers."""
