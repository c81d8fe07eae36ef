"""Jorvane loop model."""
