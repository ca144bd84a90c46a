"""Fuzz-style checks of the command line and the data files (issue 10): random and edge values,
wrong types, missing and unknown keys.  Every refused input gives exit 2 and one line, never a
traceback, and leaves no file under build/; every data-file mutation is either accepted or
refused with UsageError (never another exception).  Fixed seeds: the same cases every run."""
import copy
import os
import random
import subprocess
import sys

import pytest
import yaml

from ixla import SPEC
from ixla.blocks.lna import benches as lb
from ixla.check import spec as spec_mod
from ixla.errors import UsageError

PY = sys.executable
JUNK = [None, -1, 0, 1e300, -1e-300, "x", "1e3", "", [], {}, True, 6.5, "nan", float("nan"), float("inf"),
        [1, 2], {"a": 1}, 10 ** 20, "typ", "series_l"]


def _paths(d, pre=()):
    """Every key path of a nested dict/list."""
    if isinstance(d, dict):
        for k, v in d.items():
            yield pre + (k,)
            yield from _paths(v, pre + (k,))
    elif isinstance(d, list):
        for i, v in enumerate(d):
            yield pre + (i,)
            yield from _paths(v, pre + (i,))


def _mutate(d, rng):
    d = copy.deepcopy(d)
    paths = list(_paths(d))
    path = rng.choice(paths)
    parent = d
    for k in path[:-1]:
        parent = parent[k]
    op = rng.random()
    if op < 0.2 and isinstance(parent, dict):
        del parent[path[-1]]
    elif op < 0.3 and isinstance(parent, dict):
        parent[f"bogus_{rng.randint(0, 9)}"] = rng.choice(JUNK)
    else:
        parent[path[-1]] = copy.deepcopy(rng.choice(JUNK))
    return d


def _loads_or_refuses(fn):
    try:
        fn()
    except UsageError as e:
        assert "\n" not in str(e).strip(), str(e)
        return "refused"
    return "accepted"


@pytest.mark.parametrize("seed", range(6))
def test_spec_mutations(tmp_path, seed):
    rng = random.Random(seed)
    base = yaml.safe_load((SPEC / "lna.yaml").read_text())
    seen = set()
    for i in range(60):
        p = tmp_path / f"lna_{i}.yaml"
        p.write_text(yaml.safe_dump(_mutate(base, rng), allow_unicode=True))
        seen.add(_loads_or_refuses(lambda: spec_mod.load(path=p)))
    assert "refused" in seen


@pytest.mark.parametrize("seed", range(6))
def test_design_mutations(tmp_path, seed):
    rng = random.Random(100 + seed)
    base = yaml.safe_load(lb.DESIGN.read_text())
    seen = set()
    for i in range(60):
        p = tmp_path / f"design_{i}.yaml"
        p.write_text(yaml.safe_dump(_mutate(base, rng)))
        seen.add(_loads_or_refuses(lambda: lb.design(p)))
    assert "refused" in seen


def _cli_cases():
    rng = random.Random(7)
    bad_num = ["0", "-1", "nan", "inf", "1e400", "abc", "", "1e-30", "6.5.1", "--", "1,5"]
    cases = []
    for _ in range(10):
        cases.append(["noise", "--n", rng.choice(["0", "-4", "2.5", "x", "1e9"]), "--ic", "1e-3", "--freq", "2e9"])
        cases.append(["noise", "--n", "8", "--ic", rng.choice(bad_num), "--freq", "2e9"])
        cases.append(["noise", "--n", "8", "--ic", "1e-3", "--freq", rng.choice(bad_num)])
        cases.append(["noise", "--n", "8", "--ic", "1e-3", "--freq", "2e9", "--corner", rng.choice(["slow", "", "TYP"])])
        cases.append(["size", "--freq", rng.choice(bad_num), "--ic-max", "1e-2"])
        cases.append(["array", "--n", rng.choice(["0", "129", "6.5", "x", "-1", "1e2"])])
        cases.append(["check", "--block", rng.choice(["nope", "../lna", "", "unmet"])])
    cases += [["noise"], ["size"], ["bogus"], ["check", "--results"], ["datasheet", "--block", "nope"],
              ["release"], ["release", "--version", "1.0", "--unmet", "/nonexistent.yaml"]]
    uniq = []
    for c in cases:
        if c not in uniq:
            uniq.append(c)
    return uniq


def test_cli_refuses_bad_input_in_one_line(tmp_path):
    build = tmp_path / "build"            # the commands' build folder (IXLA_BUILD): must stay empty
    env = dict(os.environ, IXLA_BUILD=str(build))
    for args in _cli_cases():
        r = subprocess.run([PY, "-m", "ixla", *args], capture_output=True, text=True, timeout=120, env=env)
        err = r.stderr.strip()
        assert r.returncode == 2, (args, r.returncode, r.stdout[-200:], err[-300:])
        assert "Traceback" not in err and len(err.splitlines()) <= 2, (args, err)   # argparse: usage + error
    left = sorted(build.rglob("*")) if build.exists() else []
    assert not left, f"refused inputs left files: {left[:5]}"
