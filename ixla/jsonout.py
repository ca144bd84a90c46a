"""Strict JSON (RFC 8259) for every `--json` printer: NaN and +-Infinity are not JSON, so a
non-finite figure is written as null with a sibling "<key>_note": "not finite: <value>".
json.dumps(..., allow_nan=False) is the final guard: anything left non-finite raises."""
from __future__ import annotations

import json
import math

import numpy as np


def _plain(v):
    """numpy scalars and arrays to Python numbers and lists; complex to [re, im]."""
    if isinstance(v, np.ndarray):
        return [_plain(x) for x in v.tolist()]
    if isinstance(v, np.generic):
        v = v.item()
    if isinstance(v, complex):
        return [v.real, v.imag]
    if isinstance(v, (list, tuple)):
        return [_plain(x) for x in v]
    if isinstance(v, dict):
        return {str(k): _plain(x) for k, x in v.items()}
    return v


def _finite(v):
    """(value with non-finite floats replaced by None, list of the non-finite values found)."""
    if isinstance(v, float) and not math.isfinite(v):
        return None, [v]
    if isinstance(v, list):
        out, bad = [], []
        for x in v:
            y, b = _finite(x)
            out.append(y)
            bad += b
        return out, bad
    if isinstance(v, dict):
        return strict(v), []
    return v, []


def strict(obj):
    """A copy of obj that JSON can hold: every non-finite number is null, and its key gains a
    sibling '<key>_note' naming what it was."""
    obj = _plain(obj)
    if not isinstance(obj, dict):
        v, bad = _finite(obj)
        return v
    out = {}
    for k, v in obj.items():
        y, bad = _finite(v)
        out[k] = y
        if bad:
            what = ", ".join(repr(x) for x in bad)
            out[f"{k}_note"] = f"not finite: {what}"
    return out


def dumps(obj, **kw) -> str:
    return json.dumps(strict(obj), allow_nan=False, **kw)
