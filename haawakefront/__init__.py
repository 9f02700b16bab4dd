"""Measurement and stimulus code of the haawakefront macro."""
