"""Droop monitor measurements."""


class MeasureError(Exception):
    """An input that cannot give a trustworthy figure."""
