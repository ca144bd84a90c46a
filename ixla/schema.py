"""One place where Ixla checks the data files it reads (design values, the unmet list, the EM
rule, test cases; the spec tables use the same helpers in ixla.check.spec).

A schema is a tree of the node types below; `validate(schema, data, file)` returns the data with
numbers as Python floats/ints, or raises UsageError with one line naming the file, the key and the
problem.  YAML 1.1 reads `1e3` as a string: such a value is refused with the fix named.

    Num(lo, hi, unit)        a finite number in [lo, hi]
    Int(lo, hi)              an integer (a float with a fraction is refused)
    Word(*allowed)           one of the allowed strings
    Str()                    a non-empty string
    Bool()
    ListOf(item, min_len)    a list of items
    Map(fields, optional)    a mapping with exactly these keys (optional ones may be absent)
    DictOf(value)            a mapping of names to values of one kind
    Either(a, b, ...)        the first node that accepts the value
"""
from __future__ import annotations

import math
from dataclasses import dataclass, field
from pathlib import Path

import yaml

from ixla.errors import UsageError


def read_yaml(path: Path):
    """YAML text -> data, or one line naming the file and the line of a syntax error."""
    try:
        text = Path(path).read_text()
    except OSError as e:
        raise UsageError(f"{path}: cannot read: {e.strerror}") from None
    except UnicodeDecodeError as e:
        raise UsageError(f"{path}: not UTF-8 text ({e.reason} at byte {e.start})") from None
    try:
        return yaml.safe_load(text)
    except yaml.YAMLError as e:
        mark = getattr(e, "problem_mark", None)
        where = f"line {mark.line + 1}, column {mark.column + 1}: " if mark else ""
        raise UsageError(f"{path}: YAML error: {where}{getattr(e, 'problem', None) or str(e).splitlines()[0]}") from None


class _Bad(Exception):
    def __init__(self, where, msg):
        super().__init__(msg)
        self.where, self.msg = where, msg


def number(v, where: str = "") -> float:
    if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v):
        hint = " (write 1.0e3, not 1e3: YAML reads the latter as a string)" if isinstance(v, str) else ""
        raise _Bad(where, f"must be a finite number, got {v!r}{hint}")
    return v


@dataclass
class Num:
    lo: float = -math.inf
    hi: float = math.inf
    unit: str = ""

    def check(self, v, where):
        v = float(number(v, where))
        if not self.lo <= v <= self.hi:
            u = f" {self.unit}" if self.unit else ""
            raise _Bad(where, f"{v:g}{u} is outside {self.lo:g}..{self.hi:g}{u}")
        return v


@dataclass
class Int:
    lo: int = -2 ** 63
    hi: int = 2 ** 63

    def check(self, v, where):
        number(v, where)
        if isinstance(v, float) and v != int(v):
            raise _Bad(where, f"must be an integer, got {v!r}")
        v = int(v)
        if not self.lo <= v <= self.hi:
            raise _Bad(where, f"{v} is outside {self.lo}..{self.hi}")
        return v


class Word:
    def __init__(self, *allowed):
        self.allowed = allowed

    def check(self, v, where):
        if v not in self.allowed:
            raise _Bad(where, f"{v!r} is not one of {', '.join(map(str, self.allowed))}")
        return v


class Str:
    def check(self, v, where):
        if not isinstance(v, str) or not v.strip():
            raise _Bad(where, "must be a non-empty string")
        return v


class Bool:
    def check(self, v, where):
        if not isinstance(v, bool):
            raise _Bad(where, f"must be true or false, got {v!r}")
        return v


@dataclass
class ListOf:
    item: object
    min_len: int = 0

    def check(self, v, where):
        if not isinstance(v, list) or len(v) < self.min_len:
            raise _Bad(where, f"must be a list of at least {self.min_len} item(s)")
        return [self.item.check(x, f"{where}[{i}]") for i, x in enumerate(v)]


@dataclass
class Map:
    fields: dict
    optional: dict = field(default_factory=dict)

    def check(self, v, where):
        if not isinstance(v, dict):
            raise _Bad(where, f"must be a mapping, got {type(v).__name__}")
        unknown = set(v) - set(self.fields) - set(self.optional)
        if unknown:
            raise _Bad(where, f"unknown key(s) {', '.join(sorted(map(str, unknown)))}")
        missing = set(self.fields) - set(v)
        if missing:
            raise _Bad(where, f"missing key(s) {', '.join(sorted(missing))}")
        out = {}
        for k, x in v.items():
            node = self.fields.get(k) or self.optional[k]
            out[k] = node.check(x, f"{where}.{k}" if where else k)
        return out


@dataclass
class DictOf:
    """A mapping of names (non-empty strings) to values of one kind."""
    value: object
    min_len: int = 0

    def check(self, v, where):
        if not isinstance(v, dict) or len(v) < self.min_len:
            raise _Bad(where, f"must be a mapping with at least {self.min_len} entry(ies)")
        for k in v:
            if not isinstance(k, str) or not k:
                raise _Bad(where, f"key {k!r} must be a name")
        return {k: self.value.check(x, f"{where}.{k}" if where else k) for k, x in v.items()}


class Either:
    """The first of the nodes that accepts the value; else the first one's complaint."""

    def __init__(self, *nodes):
        self.nodes = nodes

    def check(self, v, where):
        first = None
        for n in self.nodes:
            try:
                return n.check(v, where)
            except _Bad as e:
                first = first or e
        raise first


class Bad(_Bad):
    """Raised by a cross-check after the structure is known good."""


def validate(schema, data, file) -> object:
    try:
        return schema.check(data, "")
    except _Bad as e:
        raise UsageError(f"{file}: {e.where or 'top level'}: {e.msg}") from None


def load(schema, path: Path):
    """Read and validate a YAML data file."""
    return validate(schema, read_yaml(path), path)
