"""Errors that the command line turns into one line and exit 2."""


class UsageError(ValueError):
    """A bad argument: printed as one line, exit 2."""
