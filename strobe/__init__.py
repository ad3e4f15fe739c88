"""Khakistrobe measurement and loop tools."""
