"""Modulator model and test procedure."""
