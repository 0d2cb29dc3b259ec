"""Measurement and run helpers of the clock synthesiser."""
