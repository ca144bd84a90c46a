"""ngspice runner: fill a bench template, run it in batch beside the kit's .spiceinit,
parse what the deck wrote with `wrdata`, run independent decks in parallel.

Benches are files under benches/ with placeholders written {{name}}.  A deck writes its
results with `set wr_vecnames` / `set wr_singlescale` and `wrdata <file>.dat v1 v2 ...`;
`Sim.data(<file>)` returns those columns as a dict of numpy arrays; a listing a deck writes with
`print a b ... > <file>` is read by read_print.

Concurrency: every run happens in its own scratch folder (<workdir>/.<name>.<pid>.<random>/,
made by tempfile.mkdtemp), so runs of the same deck by several processes or threads never
share a .spiceinit, a deck or a data file.  What the run wrote is read into the Sim, then
published into <workdir>/ atomically (temp name + os.replace); the scratch folder is removed
on success and kept on failure (the error names its log).  Every file the deck promises with
`wrdata <file>` or `print ... > <file>` must exist afterwards, else the run failed.

Every reader here fails with one line naming the file on what it cannot take whole: no file, an
empty one, a header without rows, a row cut short or with a word that is not a number, a column
count other than the header's (or a vector count other than the deck's `wrdata` names), a value
that is not finite, a row out of index order, an operating point or a printed value missing or
garbled.
"""
from __future__ import annotations

import os
import re
import shutil
import subprocess
import tempfile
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
    outputs: dict = field(default_factory=dict)   # file name -> text, as this run wrote it

    def text(self, filename: str) -> str:
        """Text of a file this run wrote (its own copy, not the published one)."""
        if filename in self.outputs:
            return self.outputs[filename]
        path = self.deck.parent / filename
        if not path.is_file():
            raise SimError(f"{self.deck}: ngspice wrote no {filename}")
        return path.read_text()

    def data(self, name: str) -> dict[str, np.ndarray]:
        """The vectors of <name>.dat as this run wrote it (read_wrdata), their number held
        against the deck's `wrdata <name>.dat ...` line where the deck names it literally."""
        if name not in self.files:
            fn = f"{name}.dat"
            self.files[name] = read_wrdata(self.deck.parent / fn, self.deck, text=self.outputs.get(fn),
                                           vectors=self._deck_vectors(fn))
        return self.files[name]

    def _deck_vectors(self, fn: str) -> int | None:
        """How many vectors the deck's `wrdata <fn> ...` line names (None: the deck is not at
        hand, names no such line, or names it with several counts)."""
        deck = self.outputs.get(self.deck.name)
        if deck is None and self.deck.is_file():
            deck = self.deck.read_text()
        if deck is None:
            return None
        counts = {len(m.split()) for m in re.findall(rf"^[ \t]*wrdata[ \t]+{re.escape(fn)}[ \t]+(.*)$",
                                                     deck, re.M | re.I)}
        return counts.pop() if len(counts) == 1 else None


class Vectors(dict):
    """The vectors of one wrdata file by name: a name it lacks is one line naming the file."""

    def __init__(self, *a, where: str = "wrdata file", **k):
        super().__init__(*a, **k)
        self.where = where

    def __missing__(self, key):
        raise SimError(f"{self.where}: no vector {key} (it holds {', '.join(self)})")


def _cut(text: str, where) -> None:
    """A listing ngspice finished ends with a line end: else its last line was cut short."""
    if text and not text.endswith("\n"):
        raise SimError(f"{where}: last line cut short (no line end): {text.splitlines()[-1][:60]!r}")


def read_wrdata(path: Path, deck: Path | None = None, text: str | None = None,
                vectors: int | None = None) -> Vectors:
    """Parse a `wrdata` file written with wr_vecnames (complex vectors come as re/im pairs);
    text: its content when already read; vectors: how many vectors the deck's wrdata line
    names (the scale not counted), when known.  Every row must hold one finite number per
    header column."""
    if text is None:
        if not path.is_file():
            raise SimError(f"{deck or path}: ngspice wrote no {path.name}")
        text = path.read_text()
    lines = text.splitlines()
    if not lines or not lines[0].split():
        raise SimError(f"{path}: empty data file (ngspice wrote no vectors)")
    _cut(text, path)
    head = lines[0].split()
    names = list(dict.fromkeys(head))               # complex vectors repeat their name
    cplx = len(names) != len(head)
    if cplx and head != names[:1] + [n for n in names[1:] for _ in (0, 1)]:
        raise SimError(f"{path}: header is neither one column per vector nor the scale and re/im pairs: "
                       f"{' '.join(head)[:80]}")
    if vectors is not None and len(names) - 1 != vectors:
        raise SimError(f"{path}: {len(names) - 1} vector(s) in its header, the deck's wrdata line names {vectors}")
    rows, at = [], []
    for i, line in enumerate(lines[1:], 2):
        w = line.split()
        if not w:
            continue
        if len(w) != len(head):
            raise SimError(f"{path} line {i}: {len(w)} values, the header names {len(head)} columns")
        rows.append(w)
        at.append(i)
    if not rows:
        raise SimError(f"{path}: a header and no rows (ngspice wrote no points)")
    try:
        arr = np.array(rows, dtype=float)
    except ValueError:
        for i, w in zip(at, rows):
            for x in w:
                try:
                    float(x)
                except ValueError:
                    raise SimError(f"{path} line {i}: {x[:30]!r} is not a number") from None
        raise
    bad = np.argwhere(~np.isfinite(arr))
    if len(bad):
        r, c = bad[0]
        raise SimError(f"{path} line {at[r]}: {head[c]} = {rows[r][c]} (not a finite number)")
    out = Vectors(where=str(path))
    if not cplx:
        for i, n in enumerate(names):
            out[n] = arr[:, i]
    else:                                           # scale, then re/im per vector
        out[names[0]] = arr[:, 0]
        for i, n in enumerate(names[1:]):
            out[n] = arr[:, 1 + 2 * i] + 1j * arr[:, 2 + 2 * i]
    return out


_NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?|[-+]?nan|[-+]?inf"
_OP_LINE = re.compile(rf"^(\S+) = ({_NUMBER})$", re.I)


def read_op(text: str, where) -> dict[str, float]:
    """{name: value} of an operating-point listing (`print all > file` after `op`: one line
    `name = value` each); an empty listing, a line of another form or a cut last line is one
    line naming `where` (a value that is not finite is kept: its reader judges it)."""
    if not text.strip():
        raise SimError(f"{where}: empty operating-point listing")
    _cut(text, where)
    out = {}
    for i, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        m = _OP_LINE.match(line.strip())
        if m is None:
            raise SimError(f"{where} line {i}: not `name = number`: {line.strip()[:60]!r}")
        out[m.group(1)] = float(m.group(2))
    return out


def op_value(listing: dict, name: str, where, what: str = "") -> float:
    """The value of `name` in an operating-point listing read by read_op: a name the listing
    lacks, or a value that is not finite, is one line naming `where` (`what` names the kind, e.g.
    "node ")."""
    if name not in listing:
        raise SimError(f"{where}: {what}{name} missing")
    if not np.isfinite(listing[name]):
        raise SimError(f"{where}: {what}{name} = {listing[name]} (not a finite number)")
    return listing[name]


def read_scalar(text: str, name: str, where) -> float:
    """The value of `print <name> > file` at an operating point (the one line `<name> = value`):
    anything else, or a value that is not finite, is one line naming `where`."""
    v = read_op(text, where)
    if list(v) != [name.lower()] and list(v) != [name]:
        raise SimError(f"{where}: expected the one line `{name} = <value>`, found {', '.join(v)[:60] or 'none'}")
    x = next(iter(v.values()))
    if not np.isfinite(x):
        raise SimError(f"{where}: {name} = {x} (not a finite number)")
    return x


def read_print(text: str, where) -> dict[str, np.ndarray]:
    """Columns of an ngspice `print a b ... > file` listing, named by its `Index a b ...` header.
    A page's repeated header is skipped (its rows count on); a print wider than ngspice's `width`
    comes as several tables, each with its own header and rows counted from 0: their columns are
    joined (a column a later table repeats, the plot's scale, must hold the same values).  A row
    of another length, out of index order, with a word that is not a finite number or before any
    header, a header naming no column or one twice, tables of different lengths, a cut last line,
    no header or no rows is one line naming `where`."""
    tables: list[tuple[list[str], list[list[float]]]] = []
    for i, line in enumerate(text.splitlines(), 1):
        w = line.split()
        if not w:
            continue
        if w[0] == "Index":
            if tables and w[1:] == tables[-1][0]:
                continue                                    # the next page of the same table
            if not w[1:] or len(set(w[1:])) != len(w) - 1:
                raise SimError(f"{where} line {i}: a header naming no column or one twice: {line.strip()[:60]!r}")
            tables.append((w[1:], []))
        elif w[0].isdigit():
            if not tables:
                raise SimError(f"{where} line {i}: a row before the `Index` header")
            names, rows = tables[-1]
            if len(w) != len(names) + 1 or int(w[0]) != len(rows):
                why = (f"{len(w) - 1} values under {len(names)} columns" if len(w) != len(names) + 1
                       else f"index {w[0]} where {len(rows)} comes next")
                raise SimError(f"{where} line {i}: {line.strip()[:60]!r} is not row {len(rows)} of "
                               f"{len(names)} values ({why})")
            try:
                vals = [float(x) for x in w[1:]]
            except ValueError:
                raise SimError(f"{where} line {i}: not a number in {line.strip()[:60]!r}") from None
            if not np.isfinite(vals).all():
                raise SimError(f"{where} line {i}: a value that is not finite in {line.strip()[:60]!r}")
            rows.append(vals)
    _cut(text, where)
    if not tables or not tables[0][1]:
        raise SimError(f"{where}: no ngspice print listing (no table: no `Index` header or no rows)")
    out: dict[str, np.ndarray] = {}
    for names, rows in tables:
        if len(rows) != len(tables[0][1]):
            raise SimError(f"{where}: a table of {len(rows)} rows beside one of {len(tables[0][1])}")
        arr = np.array(rows, float).reshape(len(rows), len(names))
        for j, n in enumerate(names):
            if n in out and not np.array_equal(out[n], arr[:, j]):
                raise SimError(f"{where}: column {n} twice, with other values")
            out.setdefault(n, arr[:, j])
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


def threads() -> int:
    """OpenMP threads one ngspice run may use: 1 (IXLA_NGSPICE_THREADS to change).  Ixla runs one
    deck per core (jobs()); ngspice 45 takes its thread count from its own variable num_threads
    (default 2, both spinning), not from OMP_NUM_THREADS, so the run folder's .spiceinit sets it:
    with two threads per deck a 2-core machine carried four busy threads (the kit notes, "ngspice",
    Threads)."""
    v = os.environ.get("IXLA_NGSPICE_THREADS", "1")
    if not v.isdigit() or int(v) < 1:
        raise SimError(f"IXLA_NGSPICE_THREADS={v!r}: give a whole number of threads, 1 or more")
    return int(v)


# A safety stop for a hung run, not a limit on the work: every bench bounds its work by counts
# (time points, runs, bisections), so no figure depends on how fast the machine is.  A deck still
# running after this many seconds (IXLA_SIM_TIMEOUT; the longest, an extracted ADC static deck,
# takes ~20 min on one core) stops its run with one line naming the deck, never a partial result.
TIMEOUT = float(os.environ.get("IXLA_SIM_TIMEOUT", 6 * 3600))


# files a deck promises: `wrdata <file> ...` and `print|echo ... > <file>` (literal names only)
_PROMISED = re.compile(r"^[ \t]*(?:wrdata[ \t]+([^\s$`{}]+)|(?:print|echo)\b[^\n>]*>[ \t]*([^\s$`{}]+))",
                       re.M | re.I)


def promised_files(deck_text: str) -> list[str]:
    return list(dict.fromkeys(a or b for a, b in _PROMISED.findall(deck_text)))


def _umask() -> int:
    try:                                        # Linux: read it without changing it
        for line in Path("/proc/self/status").read_text().splitlines():
            if line.startswith("Umask:"):
                return int(line.split()[1], 8)
    except OSError:
        pass
    return 0o022


_UMASK = _umask()


def write_atomic(path: Path, data: str | bytes) -> None:
    """Write a file under a temporary name in its folder, then rename it into place."""
    path = Path(path)
    fd, tmp = tempfile.mkstemp(prefix=f".{path.name}.", suffix=".tmp", dir=path.parent)
    try:
        os.fchmod(fd, 0o666 & ~_UMASK)          # mkstemp makes 0600; a published file is not private
        with os.fdopen(fd, "wb" if isinstance(data, bytes) else "w") as f:
            f.write(data)
        os.replace(tmp, path)
    except BaseException:
        Path(tmp).unlink(missing_ok=True)
        raise


def scratch_dir(parent: Path, name: str) -> Path:
    """A fresh private folder <parent>/.<name>.<pid>.<random>/ (never shared)."""
    parent = Path(parent)
    try:
        parent.mkdir(parents=True, exist_ok=True)
        return Path(tempfile.mkdtemp(prefix=f".{name}.{os.getpid()}.", dir=parent))
    except OSError as e:
        raise SimError(f"cannot create a scratch folder in {parent}: {e.strerror or e}") from None


def run(deck_text: str, workdir: Path, name: str = "deck", timeout: float | None = None) -> Sim:
    """Run deck_text with ngspice -b in a private scratch folder under workdir (beside a copy of
    the kit's .spiceinit), check every promised output exists, publish the deck, its log and
    its outputs atomically into workdir and return them (read into the Sim)."""
    timeout = timeout or TIMEOUT
    workdir = Path(workdir)
    if shutil.which("ngspice") is None:
        raise SimError("ngspice not found on PATH")
    init = spiceinit()
    env = dict(os.environ, PDK=KIT_NAME, PDK_ROOT=str(kit_root().parent), OMP_NUM_THREADS=str(threads()))
    wd = scratch_dir(workdir, name)
    keep = True
    try:
        deck = wd / f"{name}.cir"
        deck.write_text(deck_text)
        (wd / ".spiceinit").write_text(init.read_text() + f"\n* Ixla: one thread per run\nset num_threads={threads()}\n")
        try:
            p = subprocess.run(["ngspice", "-b", deck.name], cwd=wd, env=env, capture_output=True,
                               text=True, timeout=timeout)
        except subprocess.TimeoutExpired:
            raise SimError(f"{workdir / deck.name}: safety stop, ngspice still running after {timeout:.0f} s "
                           f"(IXLA_SIM_TIMEOUT); no result was kept") from None
        log = p.stdout + p.stderr
        logf = wd / f"{name}.log"
        logf.write_text(log)
        if p.returncode != 0 or _fatal(log):
            raise SimError(f"{workdir / deck.name}: ngspice failed (exit {p.returncode}): "
                           f"{_quote_error(log)}  [log: {logf}]")
        missing = [f for f in promised_files(deck_text) if not (wd / f).is_file()]
        if missing:
            raise SimError(f"{workdir / deck.name}: ngspice exited 0 but wrote no "
                           f"{', '.join(missing)} (the deck writes it)  [log: {logf}]")
        outputs = {}
        for f in sorted(wd.iterdir()):
            if f.is_file() and f.name != ".spiceinit":
                try:
                    outputs[f.name] = f.read_text()
                except UnicodeDecodeError:
                    continue
        for fn, text in outputs.items():
            try:
                write_atomic(workdir / fn, text)
            except OSError as e:
                raise SimError(f"cannot write {workdir / fn}: {e.strerror or e}") from None
        keep = False
        return Sim(workdir / deck.name, log, outputs=outputs)
    except SimError:
        raise
    except BaseException:           # interrupted or crashed: nothing worth keeping
        keep = False
        raise
    finally:
        if not keep:
            shutil.rmtree(wd, ignore_errors=True)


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
