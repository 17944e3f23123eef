"""Sensor measurement package."""
