"""Mismatch errors"""


class MismatchError(Exception):
    """A mismatch run, file or comparison that cannot be read or does not hold."""
