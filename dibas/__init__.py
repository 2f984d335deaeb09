"""DIBAS project helpers."""
