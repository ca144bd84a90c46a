"""Helpers shared by the tests of the gates (tests/test_gates_*.py)."""
import pytest


def one_line(exc, *words) -> str:
    """The message of `exc` (a pytest ExceptionInfo, an exception or a message) is one line, not
    empty, holding each of `words`; returns it."""
    msg = str(exc.value if isinstance(exc, pytest.ExceptionInfo) else exc)
    assert msg.strip(), f"an empty message: {msg!r}"
    assert "\n" not in msg and "\r" not in msg, msg
    for w in words:
        assert w in msg, msg
    return msg
