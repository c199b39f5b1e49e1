"""Table errors"""


class TableError(Exception):
    """A table that cannot be built, found, read or looked up as asked."""


class UnphysicalPoint(TableError):
    """A lookup that touches points where the model's gm/ID exceeds 1/UT."""
