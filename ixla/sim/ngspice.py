"""ngspice runner: fill a bench template, run it in batch beside the kit's .spiceinit,
parse what the deck wrote with `wrdata`, run independent decks in parallel.

Benches are files under benches/ with placeholders written {{name}}.  A deck writes its
results with `set wr_vecnames` / `set wr_singlescale` and `wrdata <file>.dat v1 v2 ...`;
`Sim.data(<file>)` returns those columns as a dict of numpy arrays.
"""
from __future__ import annotations

import os
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from ixla import BENCHES, BUILD
from ixla.kit import KIT_NAME, kit_root, spiceinit

_PLACEHOLDER = re.compile(r"\{\{\s*(\w+)\s*\}\}")
# ngspice messages that mean the result cannot be trusted, even when it exits 0
_FATAL = re.compile(r"(^Error\b.*|.*\bfatal\b.*|.*[Tt]imestep too small.*|"
                    r".*no convergence.*|.*[Gg]min stepping failed.*|.*source stepping failed.*|"
                    r".*could not find a valid modelname.*|.*[Uu]nknown subckt.*)", re.M)


class SimError(RuntimeError):
    """A simulation failed: names the deck and quotes ngspice."""


def render(template: str | Path, **params) -> str:
    """Fill {{name}} placeholders of a bench template (a path under benches/ or a text)."""
    path = Path(template)
    if path.suffix in (".cir", ".sp", ".spice") and not path.is_absolute():
        path = BENCHES / path
    text = path.read_text() if path.suffix in (".cir", ".sp", ".spice") else str(template)
    missing = sorted({m for m in _PLACEHOLDER.findall(text) if m not in params})
    if missing:
        raise SimError(f"bench {path.name}: no value for placeholder(s) {', '.join(missing)}")
    return _PLACEHOLDER.sub(lambda m: str(params[m.group(1)]), text)


@dataclass
class Sim:
    """One finished ngspice run."""
    deck: Path
    log: str
    files: dict = field(default_factory=dict)

    def data(self, name: str) -> dict[str, np.ndarray]:
        if name not in self.files:
            self.files[name] = read_wrdata(self.deck.parent / f"{name}.dat", self.deck)
        return self.files[name]


def read_wrdata(path: Path, deck: Path | None = None) -> dict[str, np.ndarray]:
    """Parse a `wrdata` file written with wr_vecnames (complex vectors come as re/im pairs)."""
    if not path.is_file():
        raise SimError(f"{deck or path}: ngspice wrote no {path.name}")
    lines = path.read_text().splitlines()
    names = list(dict.fromkeys(lines[0].split()))   # complex vectors repeat their name
    rows = [l.split() for l in lines[1:] if l.strip()]
    arr = np.array(rows, dtype=float) if rows else np.zeros((0, len(names)))
    out = {}
    if arr.shape[1] == len(names):
        for i, n in enumerate(names):
            out[n] = arr[:, i]
    elif arr.shape[1] == 2 * len(names) - 1:      # complex: scale, then re/im per vector
        out[names[0]] = arr[:, 0]
        for i, n in enumerate(names[1:]):
            out[n] = arr[:, 1 + 2 * i] + 1j * arr[:, 2 + 2 * i]
    else:
        raise SimError(f"{path}: {len(names)} names but {arr.shape[1]} columns")
    return out


# a failed dynamic gmin stepping that ngspice then recovers from (its next homotopy, true gmin
# or source stepping, completes) leaves a converged operating point: not fatal
_RECOVERED = re.compile(r"^.*[Dd]ynamic gmin stepping failed.*\n(?=(?:.*\n)*?.*(?:[Tt]rue gmin|[Ss]ource) stepping completed)", re.M)


def _fatal(log: str) -> bool:
    return bool(_FATAL.search(_RECOVERED.sub("", log)))


def _quote_error(log: str) -> str:
    hits = [m.group(0).strip() for m in _FATAL.finditer(_RECOVERED.sub("", log))]
    if hits:
        return "; ".join(dict.fromkeys(hits[:3]))
    lines = log.strip().splitlines()
    return lines[-1] if lines else "no output"


# seconds one deck may run: the extracted LNA's P1dB transient takes ~10 min on one core
TIMEOUT = float(os.environ.get("IXLA_SIM_TIMEOUT", 2400))


def run(deck_text: str, workdir: Path, name: str = "deck", timeout: float | None = None) -> Sim:
    """Write deck_text to workdir/name.cir, copy the kit's .spiceinit beside it, run ngspice -b."""
    timeout = timeout or TIMEOUT
    workdir = Path(workdir)
    if workdir.exists():
        for old in workdir.glob("*.dat"):
            old.unlink()
    workdir.mkdir(parents=True, exist_ok=True)
    deck = workdir / f"{name}.cir"
    deck.write_text(deck_text)
    shutil.copy(spiceinit(), workdir / ".spiceinit")
    env = dict(os.environ, PDK=KIT_NAME, PDK_ROOT=str(kit_root().parent))
    if shutil.which("ngspice") is None:
        raise SimError("ngspice not found on PATH")
    try:
        p = subprocess.run(["ngspice", "-b", deck.name], cwd=workdir, env=env, capture_output=True,
                           text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise SimError(f"{deck}: ngspice did not finish within {timeout:.0f} s") from None
    log = p.stdout + p.stderr
    (workdir / f"{name}.log").write_text(log)
    if p.returncode != 0 or _fatal(log):
        raise SimError(f"{deck}: ngspice failed (exit {p.returncode}): {_quote_error(log)}  "
                       f"[log: {workdir / (name + '.log')}]")
    return Sim(deck, log)


def run_bench(bench: str, tag: str, **params) -> Sim:
    """Render benches/<bench> with params and run it in build/sim/<tag>/."""
    return run(render(bench, **params), BUILD / "sim" / tag, Path(bench).stem)


def jobs() -> int:
    return max(1, len(os.sched_getaffinity(0)) if hasattr(os, "sched_getaffinity") else os.cpu_count() or 1)


def run_many(calls: list[tuple], workers: int | None = None) -> list[Sim]:
    """Run run_bench(*args, **kw) for each (bench, tag, params) in parallel across the cores."""
    with ThreadPoolExecutor(max_workers=workers or jobs()) as ex:
        futs = [ex.submit(run_bench, b, t, **p) for b, t, p in calls]
        return [f.result() for f in futs]
