"""Errors that the command line turns into one line and exit 2."""


class UsageError(ValueError):
    """A bad argument: printed as one line, exit 2."""


class OutOfRange(UsageError):
    """An input outside the range where a model or method holds there: names the range and
    the conditions (corner, temperature, bias) it was found at.  One line, exit 2."""
