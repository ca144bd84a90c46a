"""The ngspice result readers (ixla.sim.ngspice) and the LNA's (ixla.blocks.lna.benches,
ixla.blocks.lna.crosscheck_large): each fails with one line naming its input when the input is
missing, empty, cut short or garbled (a row short, a word that is not a number, a column count
unlike the header's or the deck's, NaN, a node, a vector or a row missing).  The LNA's figure
reducers on synthetic and committed inputs (tests/cases/gates_sim/, cut from a real run), with
unequal values in both orders, so that a min taken for a max, a factor 2, a sign or another
index fails a test.  The PVT worst record with a missing figure."""
import math
from pathlib import Path

import numpy as np
import pytest

from ixla.blocks.lna import benches as lb
from ixla.blocks.lna import crosscheck_large as xl
from ixla.blocks.lna.netlist import LnaParams
from ixla.errors import UsageError
from ixla.sim.ngspice import Sim, SimError, read_op, read_print, read_scalar, read_wrdata
from gate_helpers import one_line

CASES = Path(__file__).parent / "cases" / "gates_sim"
SP = (CASES / "sp.dat").read_text()
OP = (CASES / "op.txt").read_text()
ICC = (CASES / "icc.txt").read_text()
MC = (CASES / "mc.txt").read_text()
SP_DECK = "wrdata sp.dat S_1_1 S_2_1 S_1_2 S_2_2 NF NFmin Rn SOpt"
MC_NAMES = ("icc", "s21", "s11", "nf", "s12")
# a cell whose devices sit on nodes the committed op listing holds (x1, col, vcas, nr, nb, dm2, IREF)
P = LnaParams(n=2, nc=2)
FM = lb.FORMS["short"]
K, T0 = 1.380649e-23, 290.0


def sim_with(tmp_path: Path, deck: str, files: dict) -> Sim:
    """A finished run in tmp_path: a deck with the control lines `deck` and the files it wrote."""
    (tmp_path / "bench.cir").write_text(f"* bench\n.control\n{deck}\n.endc\n.end\n")
    for name, text in files.items():
        (tmp_path / name).write_text(text)
    return Sim(tmp_path / "bench.cir", "")


def wrdata(scale: str, x, vectors: dict) -> str:
    """A wrdata file as ngspice writes it with wr_vecnames and wr_singlescale: complex vectors
    as re/im pairs under their name twice."""
    head, cols = [scale], [np.asarray(x, float)]
    for n, v in vectors.items():
        v = np.asarray(v)
        if np.iscomplexobj(v):
            head += [n, n]
            cols += [v.real, v.imag]
        else:
            head.append(n)
            cols.append(v.astype(float))
    rows = np.column_stack(cols)
    return ("".join(f" {h:<15s}" for h in head) + "\n"
            + "".join("".join(f" {x: .8e} " for x in r) + "\n" for r in rows))


def listing(names, rows) -> str:
    """An ngspice `print a b ... > file` listing (a title, dashes, `Index` header, tab-separated rows)."""
    dash = "-" * 120 + "\n"
    out = [" " * 40 + "Constant values\n", " " * 40 + "constants  Thu Jan  1 00:00:01 UTC 1970\n", dash,
           "Index   " + "".join(f"{n:<16s}" for n in names) + "\n", dash]
    out += [f"{k}\t" + "".join(f"{x:.6e}\t" for x in r) + "\n" for k, r in enumerate(rows)]
    return "".join(out)


# ================================================================== wrdata (ixla.sim.ngspice)

def _lines(t):
    return t.splitlines(keepends=True)


def _drop_last_value(t):
    """The last row one value short (its line end kept)."""
    ls = _lines(t)
    return "".join(ls[:-1]) + " " + " ".join(ls[-1].split()[:-1]) + " \n"


def _drop_vector(t, pairs=1):
    """The last complex vector (its re/im columns) gone from the header and every row."""
    ls = [l.split() for l in _lines(t)]
    return "".join(" " + " ".join(w[:-2 * pairs]) + " \n" for w in ls)


def _value(t, line, col, new):
    ls = _lines(t)
    w = ls[line].split()
    w[col] = new
    ls[line] = " " + "  ".join(w) + " \n"
    return "".join(ls)


SP_GARBLES = {
    "empty": (lambda t: "", "empty data file"),
    "header only": (lambda t: _lines(t)[0], "a header and no rows"),
    "last row one value short": (_drop_last_value, "line 12: 16 values, the header names 17 columns"),
    "last line cut": (lambda t: t[:-20], "last line cut short"),
    "last line end missing": (lambda t: t[:-1], "last line cut short"),
    "every row one value short": (lambda t: "".join(_lines(t)[:1]) + "".join(
        " " + " ".join(l.split()[:-1]) + " \n" for l in _lines(t)[1:]), "line 2: 16 values"),
    "not a number": (lambda t: _value(t, 3, 4, "-8.1890810e+0O"), "line 4: '-8.1890810e+0O' is not a number"),
    "nan": (lambda t: _value(t, 5, 3, "nan"), "line 6: S_2_1 = nan (not a finite number)"),
    "inf": (lambda t: _value(t, 11, 0, "inf"), "line 12: frequency = inf"),
    "a vector fewer than the deck": (_drop_vector, "7 vector(s) in its header, the deck's wrdata line names 8"),
    "complex header garbled": (lambda t: t.replace("S_2_1           S_2_1", "S_2_1           S_1_1", 1),
                               "neither one column per vector"),
}


def test_committed_sp_reads_whole(tmp_path):
    """The unharmed committed file: 9 vectors (the scale and 8 complex), 11 points."""
    d = sim_with(tmp_path, SP_DECK, {"sp.dat": SP}).data("sp")
    assert list(d) == ["frequency", "S_1_1", "S_2_1", "S_1_2", "S_2_2", "NF", "NFmin", "Rn", "SOpt"]
    assert len(d["frequency"]) == 11 and d["S_2_1"][0] == pytest.approx(-6.95543493 - 2.35965868j)


@pytest.mark.parametrize("case", sorted(SP_GARBLES))
def test_wrdata_garbled(tmp_path, case):
    garble, words = SP_GARBLES[case]
    s = sim_with(tmp_path, SP_DECK, {"sp.dat": garble(SP)})
    with pytest.raises(SimError) as e:
        s.data("sp")
    one_line(e, str(tmp_path / "sp.dat"), words)


def test_wrdata_deck_names_more_vectors(tmp_path):
    """The file holds every column its header names, but the deck asked for one vector more."""
    s = sim_with(tmp_path, SP_DECK + " Y_1_1", {"sp.dat": SP})
    with pytest.raises(SimError) as e:
        s.data("sp")
    one_line(e, "8 vector(s) in its header, the deck's wrdata line names 9")


def test_wrdata_missing_file_and_vector(tmp_path):
    s = sim_with(tmp_path, SP_DECK, {})
    with pytest.raises(SimError) as e:
        s.data("sp")
    one_line(e, "bench.cir", "ngspice wrote no sp.dat")
    with pytest.raises(SimError) as e:
        read_wrdata(tmp_path / "sp.dat")
    one_line(e, "ngspice wrote no sp.dat")
    d = sim_with(tmp_path, SP_DECK, {"sp.dat": SP}).data("sp")
    with pytest.raises(SimError) as e:
        d["S_3_3"]
    one_line(e, "sp.dat", "no vector S_3_3")


# ================================================================== op listing and printed values

def op_garbled(tmp_path, op=OP, icc=ICC, missing=()):
    files = {k: v for k, v in {"op.txt": op, "icc.txt": icc}.items() if k not in missing}
    return sim_with(tmp_path, "op\nprint all > op.txt\nprint -i(vcc) > icc.txt", files)


OP_GARBLES = {
    "empty": (lambda t: "", "op.txt: empty operating-point listing"),
    "last line end missing": (lambda t: t[:-1], "op.txt: last line cut short"),
    "a looked-up node gone": (lambda t: t.replace("xdut.col = 1.720451e+00\n", ""),
                              "op.txt: no node col or xdut.col in the operating-point listing"),
    "the input pin's node gone": (lambda t: t.replace("\nin = 7.962436e-01\n", "\n"), "no node in or xdut.in"),
    "not a number": (lambda t: t.replace("xdut.col = 1.720451e+00", "xdut.col = 1.72O451e+00"),
                     "op.txt line 28: not `name = number`: 'xdut.col = 1.72O451e+00'"),
    "no equals sign": (lambda t: t.replace("xdut.x1 = 8.221457e-01", "xdut.x1 8.221457e-01"),
                       "not `name = number`"),
    "nan at a looked-up node": (lambda t: t.replace("xdut.x1 = 8.221457e-01", "xdut.x1 = nan"),
                                "op.txt: node xdut.x1 = nan (not a finite number)"),
}


@pytest.mark.parametrize("case", sorted(OP_GARBLES))
def test_op_listing_garbled(tmp_path, case):
    garble, words = OP_GARBLES[case]
    with pytest.raises(SimError) as e:
        lb.op_figures(op_garbled(tmp_path, op=garble(OP)), P, P.iref)
    one_line(e, words)


ICC_GARBLES = {
    "empty": ("", "icc.txt: empty operating-point listing"),
    "cut": (ICC[:-3], "icc.txt: last line cut short"),
    "not a number": ("-i(vcc) = 8.05341b-03\n", "not `name = number`"),
    "another vector": ("-i(vdd) = 8.053416e-03\n", "expected the one line `-i(vcc) = <value>`, found -i(vdd)"),
    "two lines": (ICC + ICC.replace("-i(vcc)", "i(vcc)"), "found -i(vcc), i(vcc)"),
    "nan": ("-i(vcc) = nan\n", "-i(vcc) = nan (not a finite number)"),
}


@pytest.mark.parametrize("case", sorted(ICC_GARBLES))
def test_printed_supply_current_garbled(tmp_path, case):
    text, words = ICC_GARBLES[case]
    with pytest.raises(SimError) as e:
        lb.op_figures(op_garbled(tmp_path, icc=text), P, P.iref)
    one_line(e, words)


@pytest.mark.parametrize("name", ["op.txt", "icc.txt"])
def test_op_outputs_missing(tmp_path, name):
    with pytest.raises(SimError) as e:
        lb.op_figures(op_garbled(tmp_path, missing=(name,)), P, P.iref)
    one_line(e, f"ngspice wrote no {name}")


def test_read_op_and_scalar_whole():
    assert read_op(OP, "op.txt")["xdut.col"] == 1.720451
    assert read_scalar(ICC, "-i(vcc)", "icc.txt") == 8.053416e-03


# ================================================================== print listings (Monte Carlo)

def _row(t, k):
    """Index of the line of row k in the listing."""
    return next(i for i, l in enumerate(_lines(t)) if l.split()[:1] == [str(k)])


def _without_line(t, i):
    ls = _lines(t)
    return "".join(ls[:i] + ls[i + 1:])


def _replace_in_row(t, k, col, new):
    ls = _lines(t)
    i = _row(t, k)
    w = ls[i].split()
    w[col] = new
    ls[i] = "\t".join(w) + "\t\n"
    return "".join(ls)


MC_GARBLES = {
    "empty": (lambda t: "", "no ngspice print listing"),
    "no header": (lambda t: t.replace("Index", "Indx"), "a row before the `Index` header"),
    "columns swapped in the deck": (lambda t: t.replace("mcs21           mcs11", "mcs11           mcs21"),
                                    "columns icc mcs11 mcs21 mcnf mcs12, the reader takes icc s21 s11 nf s12"),
    "row one value short": (lambda t: _replace_in_row(t, 5, 5, ""), "is not row 5 of 5 values"),
    "a row gone": (lambda t: _without_line(t, _row(t, 7)), "is not row 7 of 5 values"),
    "the last row gone": (lambda t: _without_line(t, _row(t, 19)), "19 rows, the run made 20"),
    "not a number": (lambda t: _replace_in_row(t, 3, 2, "1.7@7881e+01"), "not a number in"),
    "nan": (lambda t: _replace_in_row(t, 11, 4, "nan"), "a value that is not finite"),
    "last line end missing": (lambda t: t[:-1], "last line cut short"),
}


def test_committed_mc_reads_whole():
    d = lb._read_print(MC, MC_NAMES, "mc.txt", 20)
    assert len(d["icc"]) == 20 and d["s21"][0] == 17.32144 and d["s12"][19] == -26.0648
    c = xl.read_print(MC, "mc.txt")
    assert list(c) == ["icc", "mcs21", "mcs11", "mcnf", "mcs12"] and (c["mcnf"] == d["nf"]).all()


@pytest.mark.parametrize("case", sorted(MC_GARBLES))
def test_mc_listing_garbled(case):
    """The primary's reader (benches._read_print) and the cross-check's own (crosscheck_large.
    read_print, which takes its names from the header and no row count)."""
    garble, words = MC_GARBLES[case]
    text = garble(MC)
    with pytest.raises(SimError) as e:
        lb._read_print(text, MC_NAMES, "run/mc.txt", 20)
    one_line(e, "run/mc.txt", words)
    if case in ("columns swapped in the deck", "the last row gone"):
        return                   # read by header names; the row count is the primary's to hold
    with pytest.raises(ValueError) as e:
        xl.read_print(text, "run/mc.txt")
    one_line(e, "run/mc.txt")


def ngspice_print(tables, page: int) -> str:
    """What ngspice's `print` writes for a print it splits into `tables` ({name: values} each),
    `page` rows a page: each table opens with the plot's title, date and dashes, its `Index`
    header and dashes, its rows counted from 0; each further page (after a form feed) repeats
    the header and dashes, its rows counting on."""
    dash = "-" * 80 + "\n"
    out = []
    for t, cols in enumerate(tables):
        names = list(cols)
        head = "Index   " + "".join(f"{n:<16s}" for n in names) + "\n" + dash
        out.append(("\f\n" if t else "") + " " * 30 + "Constant values\n" + " " * 30
                   + "constants  Thu Jan  1 00:00:01 UTC 1970\n" + dash + head)
        for k in range(len(cols[names[0]])):
            if k and k % page == 0:
                out.append("\f\n" + head)
            out.append(f"{k}\t" + "".join(f"{cols[c][k]:.6e}\t" for c in names) + "\n")
    return "".join(out)


def _nth(t: str, old: str, n: int, new: str) -> str:
    """t with the n-th (from 0) occurrence of old replaced by new."""
    i = -1
    for _ in range(n + 1):
        i = t.index(old, i + 1)
    return t[:i] + new + t[i + len(old):]


X7 = np.arange(7.0)
PAGED = ngspice_print([{"time": X7, "a": 2 * X7, "b": -X7}, {"time": X7, "c": X7 + 0.5}], page=3)
PRINT_GARBLES = {
    "a page counting from 0 again": (PAGED.replace("\n3\t", "\n0\t", 1), "index 0 where 3 comes next"),
    "a page's header unlike its table's": (_nth(PAGED, "b  ", 1, "x  "), "index 3 where 0 comes next"),
    "a table shorter than the first": (ngspice_print([{"a": X7}, {"c": X7[:6]}], 3),
                                       "a table of 6 rows beside one of 7"),
    "the scale of another table unlike the first's": (
        ngspice_print([{"time": X7, "a": X7}, {"time": X7 + 1, "c": X7}], 3), "column time twice, with other values"),
    "a header naming a column twice": (PAGED.replace("b   ", "a   ", 1), "a header naming no column or one twice"),
    "a header naming no column": ("Index\n0\t\n", "a header naming no column or one twice"),
    "a row before the header": ("0\t1.0\t\n" + PAGED, "line 1: a row before the `Index` header"),
    "a row of the second table one value short": (_nth(PAGED, "\n5\t5.000000e+00\t", 1, "\n5\t"),
                                                  "is not row 5 of 2 values (1 values under 2 columns)"),
    "not a number": (PAGED.replace("1.000000e+01", "1.0000O0e+01", 1), "not a number in"),
    "inf": (PAGED.replace("1.000000e+01", "inf", 1), "a value that is not finite"),
    "last line end missing": (PAGED[:-1], "last line cut short"),
    "a title only": (PAGED[:PAGED.index("Index")], "no ngspice print listing"),
    "a header only": (PAGED[:PAGED.index("0\t")], "no ngspice print listing"),
}


def test_read_print_joins_pages_and_split_tables():
    """ngspice's print (ixla.sim.ngspice.read_print): its pages (the header again, the rows
    counting on) and the tables of a print wider than its width (each with its own header and
    rows from 0, the plot's scale repeated) read as one table; the committed listings read whole."""
    d = read_print(PAGED, "p.txt")
    assert list(d) == ["time", "a", "b", "c"] and PAGED.count("Index") == 6
    assert np.array_equal(d["time"], X7) and np.array_equal(d["b"], -X7) and np.array_equal(d["c"], X7 + 0.5)
    assert list(read_print(MC, "mc.txt")) == ["icc", "mcs21", "mcs11", "mcnf", "mcs12"]
    split = read_print((CASES.parent / "gates_adc" / "split_print.txt").read_text(), "split_print.txt")
    assert list(split) == [f"d{i}" for i in range(9)] and np.array_equal(split["d8"], np.arange(5.0))


@pytest.mark.parametrize("case", sorted(PRINT_GARBLES))
def test_read_print_garbled(case):
    text, words = PRINT_GARBLES[case]
    with pytest.raises(SimError) as e:
        read_print(text, "run/p.txt")
    one_line(e, "run/p.txt", words)


def test_characterize_mc_needs_the_noise_figures(tmp_path, monkeypatch):
    """mc_lna's NF is shifted by the noise bench's NF minus the .sp one: without those figures at
    the corner the run stops (never a shift of 0); the cross-check's offset likewise."""
    _fake_runs(tmp_path, monkeypatch)
    with pytest.raises(SimError) as e:
        _characterize(tmp_path, ("mcp",))
    one_line(e, "no noise or sp_band figures")
    with pytest.raises(ValueError) as e:
        xl.nf_offset({"nf_max_db": 1.0})
    one_line(e, "nf_sp_max_db")


# ================================================================== transients (P1dB, IIP3)

def _dbm_to_v(p):
    """Amplitude (V) of a tone of p dBm into 50 ohm."""
    return math.sqrt(2 * 50 * 1e-3 * 10 ** (p / 10))


def _grid(t_from, tstop, step):
    n0, n1 = math.floor(t_from / step), round(tstop / step)
    return np.arange(n0, n1 + 1) * step


def tran_sim(tmp_path, waves: list, t, vec="v(out)") -> Sim:
    """tran_<k>.dat for each wave k (values on the time grid t)."""
    deck = "\n".join(f"wrdata tran_{k}.dat {vec}" for k in range(len(waves)))
    return sim_with(tmp_path, deck, {f"tran_{k}.dat": wrdata("time", t, {vec: y}) for k, y in enumerate(waves)})


# ---- IIP3: the weaker tone against the stronger third-order product

IP3_F1, IP3_F2, IP3_WINDOW, IP3_TSTOP = lb.ip3_setup(FM, 2e9)


def two_tone(tmp_path, tones, im3) -> Sim:
    """The short form's two-tone run at 2 GHz: per amplitude k, tones at f1, f2 and products at
    2f1-f2, 2f2-f1 of the given output powers (dBm), on its time step, over its window (no DC:
    the window holds 18.5 periods of 2f1-f2, over which a DC offset does not average out)."""
    t = _grid(IP3_TSTOP - IP3_WINDOW - 0.1e-9, IP3_TSTOP, FM["tstep"])
    f = (IP3_F1, IP3_F2, 2 * IP3_F1 - IP3_F2, 2 * IP3_F2 - IP3_F1)
    waves = []
    for (a, b), (lo, hi) in zip(tones, im3):
        y = sum(_dbm_to_v(p) * np.cos(2 * math.pi * fk * t + ph)
                       for p, fk, ph in zip((a, b, lo, hi), f, (0.3, 1.1, 2.0, -0.7)))
        waves.append(y)
    return tran_sim(tmp_path, waves, t)


# (tones at f1, f2; products at 2f1-f2, 2f2-f1) per amplitude of the short form (-40, -35 dBm):
# the tones 0.2 dB apart, the products 0.6 dB apart, each of the four in both orders; the
# products grow 2.9 dB per dB (not 3), so the two amplitudes' IIP3 differ
IP3_CASES = {
    "f1 weaker, lower product stronger": (((-22.2, -22.0), (-81.0, -81.6)), ((-17.2, -17.0), (-66.5, -67.1))),
    "f2 weaker, upper product stronger": (((-22.0, -22.2), (-81.6, -81.0)), ((-17.0, -17.2), (-67.1, -66.5))),
    "f1 weaker, upper product stronger": (((-22.2, -22.0), (-81.6, -81.0)), ((-17.2, -17.0), (-67.1, -66.5))),
    "f2 weaker, lower product stronger": (((-22.0, -22.2), (-81.0, -81.6)), ((-17.0, -17.2), (-66.5, -67.1))),
}


@pytest.mark.parametrize("case", sorted(IP3_CASES))
def test_iip3_takes_the_weaker_tone_and_the_stronger_product(tmp_path, case):
    """IIP3 = Pin + (P(weaker tone) - P(stronger IM3))/2 at the lowest amplitude: -40 + (-22.2 +
    81.0)/2 = -10.6 dBm.  The weaker product in place of the stronger makes it 0.3 dB higher, the
    stronger tone 0.1 dB; the highest amplitude's value (-35 + (-17.2 + 66.5)/2 = -10.35) is
    0.25 dB higher; a sign or a factor 2 moves it by dBs."""
    (t0, i0), (t1, i1) = IP3_CASES[case]
    r = lb.iip3(two_tone(tmp_path, (t0, t1), (i0, i1)), FM["ip3_dbm"], IP3_F1, IP3_F2, IP3_WINDOW, IP3_TSTOP)
    assert FM["ip3_dbm"] == (-40, -35)
    assert r["iip3_dbm"] == pytest.approx(-10.6, abs=0.01)
    assert r["oip3_dbm"] == pytest.approx(-10.6 + (-22.2) - (-40), abs=0.01)
    assert [x["iip3_dbm"] for x in r["ip3_sweep"]] == pytest.approx([-10.6, -10.35], abs=0.01)
    assert [x["pout_dbm"] for x in r["ip3_sweep"]] == pytest.approx([-22.2, -17.2], abs=0.01)
    assert [x["pim3_dbm"] for x in r["ip3_sweep"]] == pytest.approx([-81.0, -66.5], abs=0.01)
    assert r["ip3_im3_slope"] == pytest.approx(2.9, abs=0.01)


# ---- P1dB: the first power whose gain has fallen 1 dB below the smallest power's

P1_TSTOP = lb.tran_stop(FM, 2e9)
P1_AMPS = [math.sqrt(8 * 50 * 1e-3 * 10 ** (p / 10)) for p in FM["amps_dbm"]]   # source EMF, as characterize


def one_tone(tmp_path, gains_db, stop=P1_TSTOP, step=FM["tstep"]) -> Sim:
    """The short form's compression sweep at 2 GHz: per power of the sweep an output tone of the
    given gain (dB of the available input power), with DC and second and third harmonics."""
    t = _grid(P1_TSTOP - FM["nper"] / 2e9 - 0.1e-9, stop, step)
    waves = []
    for p, g in zip(FM["amps_dbm"], gains_db):
        v = _dbm_to_v(p + g)
        w = 2 * math.pi * 2e9
        waves.append(0.1 + v * np.cos(w * t + 0.4) + 0.1 * v * np.cos(2 * w * t) + 0.05 * v * np.sin(3 * w * t))
    return tran_sim(tmp_path, waves, t)


# gains at the short form's powers (-45, -33, -30, -27, -24, -21, -18 dBm) and the P1dB the sweep
# gives by linear interpolation of gain - gain(-45 dBm) against power:
#   falling:   -1 dB crossed between -27 (-0.5) and -24 (-1.4):  -27 + 3 * 0.5/0.9 = -25.333
#   expanding: +0.3 dB first, crossed between -24 (-0.8) and -21 (-1.1): -24 + 3 * 0.2/0.3 = -22.0
#   (the largest gain as the reference, or the last crossing, or the other interpolation sign
#   give other values)
P1_CASES = {
    "falling": ([20.0, 19.95, 19.8, 19.5, 18.6, 17.5, 16.0], -27 + 3 * 0.5 / 0.9, True),
    "expanding first": ([20.0, 20.3, 20.1, 19.6, 19.2, 18.9, 18.0], -22.0, True),
    "not compressed": ([20.0, 20.0, 19.9, 19.8, 19.7, 19.6, 19.5], -18.0, False),
}


@pytest.mark.parametrize("case", sorted(P1_CASES))
def test_p1db_interpolates_the_first_1db_crossing(tmp_path, case):
    gains, want, comp = P1_CASES[case]
    r = lb.p1db(one_tone(tmp_path, gains), P1_AMPS, 2e9, FM["nper"], P1_TSTOP)
    assert r["compressed_in_sweep"] is comp
    assert r["p1db_in_dbm"] == pytest.approx(want, abs=0.01)
    assert r["gain_2ghz_db"] == pytest.approx(20.0, abs=0.005)
    assert r["sweep_pin_dbm"] == pytest.approx(list(FM["amps_dbm"]), abs=1e-9)
    assert r["sweep_gain_db"] == pytest.approx(gains, abs=0.005)


def test_transient_cut_short_or_garbled(tmp_path):
    """A run that ends one time step before its stop time, a window one point short of 8, a time
    axis out of order, no v(out), a file missing: one line naming the file."""
    gains = P1_CASES["falling"][0]
    cases = {
        "stop": (lambda d: one_tone(d, gains, stop=P1_TSTOP - FM["tstep"]), "tran_0.dat: the transient ends at "
                 "5.996e-09 s, before its stop time 6e-09 s"),
        "window": (lambda d: one_tone(d, gains, step=FM["nper"] / 2e9 / 6.5), "tran_0.dat: 7 points from 3e-09 s on"),
        "order": (lambda d: _swap_rows(one_tone(d, gains), 30, 500), "tran_2.dat", "not a rising time axis"),
        "v(out)": (lambda d: tran_sim(d, [np.zeros(3)] * 7, np.array([0, 3e-9, 6e-9]), vec="v(in)"),
                   "tran_0.dat: no vector v(out) (it holds time, v(in))"),
        "missing": (lambda d: _remove(one_tone(d, gains), "tran_6.dat"), "ngspice wrote no tran_6.dat"),
    }
    for name, (make, *words) in cases.items():
        d = tmp_path / name
        d.mkdir()
        with pytest.raises(SimError) as e:
            lb.p1db(make(d), P1_AMPS, 2e9, FM["nper"], P1_TSTOP)
        one_line(e, *words)
    d = tmp_path / "ip3"
    d.mkdir()
    s = two_tone(d, ((-22.2, -22.0),) * 2, ((-81.0, -81.6),) * 2)
    (d / "tran_1.dat").write_text("".join(_lines((d / "tran_1.dat").read_text())[:-1]))   # the last point gone
    with pytest.raises(SimError) as e:
        lb.iip3(s, FM["ip3_dbm"], IP3_F1, IP3_F2, IP3_WINDOW, IP3_TSTOP)
    one_line(e, "tran_1.dat", "before its stop time 1.3e-08 s")


def _swap_rows(sim, i, j, name="tran_2.dat"):
    p = sim.deck.parent / name
    ls = _lines(p.read_text())
    ls[i], ls[j] = ls[j], ls[i]
    p.write_text("".join(ls))
    return sim


def _remove(sim, name):
    (sim.deck.parent / name).unlink()
    return sim


# ================================================================== S-parameters, NF, mu

def _mu(s11, s12, s21, s22):
    """Edwards-Sinsky mu (load side), mu' (source side), Rollett K, |Delta|: stated here again."""
    dl = s11 * s22 - s12 * s21
    mu = (1 - abs(s11) ** 2) / (abs(s22 - dl * s11.conjugate()) + abs(s12 * s21))
    mup = (1 - abs(s22) ** 2) / (abs(s11 - dl * s22.conjugate()) + abs(s12 * s21))
    k = (1 - abs(s11) ** 2 - abs(s22) ** 2 + abs(dl) ** 2) / (2 * abs(s12 * s21))
    return mu, mup, k, abs(dl)


def _db(x):
    return 20 * math.log10(abs(x))


F_HZ = [0.2e9, 0.5e9, 1.0e9, 2.0e9, 3.0e9, 4.0e9]
BAND = (0.5e9, 3.0e9)                  # the four middle points; the outer two lie beyond either side


def s_params(order: int) -> dict:
    """Synthetic S and NF: the band's values unequal (order 1: as written, -1: reversed), the
    points outside the band beyond every in-band extreme."""
    def c(mags, ph):
        mags = [mags[0]] + list(mags[1:-1])[::order] + [mags[-1]]
        return np.array([m * np.exp(1j * (ph + 0.7 * k)) for k, m in enumerate(mags)])
    return {"S_1_1": c([0.05, 0.2, 0.3, 0.1, 0.25, 0.6], 0.3), "S_2_1": c([30.0, 8.0, 6.0, 7.0, 9.0, 1.0], 2.0),
            "S_1_2": c([0.2, 0.03, 0.05, 0.02, 0.04, 0.001], -1.0), "S_2_2": c([0.95, 0.5, 0.4, 0.45, 0.3, 0.05], 1.2),
            "NF": np.array([3.0] + [0.9, 1.1, 1.0, 0.95][::order] + [0.5], dtype=complex)}


def _band_expect(s):
    b = slice(1, 5)
    db = {k: [_db(x) for x in s[k][b]] for k in ("S_1_1", "S_2_1", "S_1_2", "S_2_2")}
    return {"s21_min_db": min(db["S_2_1"]), "s21_max_db": max(db["S_2_1"]), "s12_max_db": max(db["S_1_2"]),
            "s11_max_db": max(db["S_1_1"]), "s22_max_db": max(db["S_2_2"])}


def _stab_expect(s):
    m = [_mu(*(s[k][i] for k in ("S_1_1", "S_1_2", "S_2_1", "S_2_2"))) for i in range(len(F_HZ))]
    return {"mu_min": min(x[0] for x in m), "mu_prime_min": min(x[1] for x in m),
            "k_min": min(x[2] for x in m), "delta_max": max(x[3] for x in m)}


@pytest.mark.parametrize("order", [1, -1])
def test_reduce_sp_worst_over_the_band(order):
    """In-band S21 8, 6, 7, 9 (15.56..19.08 dB) and the others, in both orders; beyond the band
    30 and 1: the band's minimum and maximum, the stability figures over every point."""
    s = s_params(order)
    r = lb.reduce_sp({"frequency": np.array(F_HZ), **s}, BAND)
    want = _band_expect(s) | _stab_expect(s) | {"nf_sp_max_db": 1.1}
    assert want["s21_min_db"] == pytest.approx(_db(6.0)) and want["s21_max_db"] == pytest.approx(_db(9.0))
    for k, v in want.items():
        assert r[k] == pytest.approx(v, abs=1e-9), k
    mu = [x[0] for x in (_mu(*(s[k][i] for k in ("S_1_1", "S_1_2", "S_2_1", "S_2_2"))) for i in range(6))]
    assert max(mu) - min(mu) > 0.1                  # unequal: a max in place of the min fails


def test_reduce_sp_band_without_points(tmp_path):
    d = sim_with(tmp_path, SP_DECK, {"sp.dat": SP}).data("sp")
    with pytest.raises(SimError) as e:
        lb.reduce_sp(d, (5e9, 6e9))
    one_line(e, "sp.dat", "no frequency point in 5e+09..6e+09 Hz (11 points, 5e+08..3e+09 Hz)")


def _inoise(f_lin, temp_c, rs=50.0):
    """Input-referred noise (V/sqrt(Hz)) of a source rs at temp_c that gives noise factor F at T0."""
    t = temp_c + 273.15
    return np.sqrt(4 * K * t * rs + (np.asarray(f_lin) - 1) * 4 * K * T0 * rs)


NF_LIN = [1.20, 1.35, 1.25, 1.30]          # 0.792, 1.303, 0.969, 1.139 dB


@pytest.mark.parametrize("order", [1, -1])
def test_nf_from_noise_referred_to_t0(order):
    """The noise factor at T0 from the input noise with the source at 125 C (its own noise at T):
    10 log10 F at each point, in both orders."""
    f = NF_LIN[::order]
    nf = lb.nf_from_noise({"inoise_spectrum": _inoise(f, 125.0)}, 125.0)
    assert nf == pytest.approx([10 * math.log10(x) for x in f], abs=1e-9)


# ================================================================== op: VCE, VDS, supply current

# the committed listing: VCE Q1 = x1 = 0.822, Q2 = col - x1 = 0.898, QR1 = nr = 0.880, QREF = nb
# = 0.881; VDS N1 = IREF - nr = 0.599, N2 = dm2 - nb = 1.017.  Planted: x1 = 0.95 makes Q1 (the
# first device) the highest VCE (Q2: 0.770); nr = 0.3 makes N1 (the first nmos) the highest VDS.
OP_CASES = {
    "as run": (OP, ("Q2_0", 1.720451 - 0.8221457), ("N2", 1.897637 - 0.8806824)),
    "first device highest": (OP.replace("xdut.x1 = 8.221457e-01", "xdut.x1 = 9.500000e-01")
                             .replace("xdut.nr = 8.802360e-01", "xdut.nr = 3.000000e-01"),
                             ("Q1_0", 0.95), ("N1", 1.479474 - 0.3)),
}


@pytest.mark.parametrize("case", sorted(OP_CASES))
def test_reduce_op_highest_vce_and_vds(tmp_path, case):
    text, (qd, vce), (nd, vds) = OP_CASES[case]
    r = lb.op_figures(op_garbled(tmp_path, op=text), P, P.iref)
    assert (r["vce_max_device"], r["vds_max_device"]) == (qd, nd)
    assert r["vce_max_v"] == pytest.approx(vce, abs=1e-12) and r["vds_max_v"] == pytest.approx(vds, abs=1e-12)
    assert (r["v_in"], r["v_iref"], r["vcc_v"]) == (0.7962436, 1.479474, 2.5)
    # supply current: the printed VCC current plus the IREF the bias generator sources
    assert r["vcc_current_a"] == 8.053416e-03
    assert r["supply_current_a"] == pytest.approx(8.053416e-03 + 3e-3, abs=1e-15) and P.iref == 3e-3


# ================================================================== the PVT deck's figures

def pvt_sim(tmp_path, order: int) -> Sim:
    """Point 0 of a pvt_lna.cir run: the band and wide sweeps (s_params), the noise at 125 C, the
    committed op listing and supply current."""
    s = s_params(order)
    band = {k: s[k][1:5] for k in ("S_1_1", "S_2_1", "S_1_2", "S_2_2")}
    wide = {"S_3_3": s["S_1_1"], "S_4_3": s["S_2_1"], "S_3_4": s["S_1_2"], "S_4_4": s["S_2_2"]}
    deck = ("wrdata spb_0.dat S_1_1 S_2_1 S_1_2 S_2_2\nwrdata spw_0.dat S_3_3 S_4_3 S_3_4 S_4_4\n"
            "wrdata noise_0.dat inoise_spectrum\nprint all > op_0.txt\nprint -i(vcc) > icc_0.txt")
    return sim_with(tmp_path, deck, {
        "spb_0.dat": wrdata("frequency", F_HZ[1:5], band), "spw_0.dat": wrdata("frequency", F_HZ, wide),
        "noise_0.dat": wrdata("frequency", F_HZ[1:5], {"inoise_spectrum": _inoise(NF_LIN[::order], 125.0)}),
        "op_0.txt": OP, "icc_0.txt": ICC})


@pytest.mark.parametrize("order", [1, -1])
def test_pvt_figures_worst_over_the_band(tmp_path, order):
    """The PVT deck's own reduction (not reduce_sp's): the same figures from the same S, NF at
    125 C its maximum and minimum, the op figures and supply current as op_figures gives them."""
    s = s_params(order)
    r = lb.pvt_figures(pvt_sim(tmp_path, order), 0, 125.0, P, BAND)
    want = _band_expect(s) | _stab_expect(s) | {
        "nf_max_db": 10 * math.log10(1.35), "nf_min_db": 10 * math.log10(1.20),
        "vce_max_v": 1.720451 - 0.8221457, "vds_max_v": 1.897637 - 0.8806824,
        "vcc_current_a": 8.053416e-03, "supply_current_a": 8.053416e-03 + 3e-3}
    for k, v in want.items():
        assert r[k] == pytest.approx(v, abs=1e-6), k     # the file's 9 digits


# ================================================================== characterize's own reductions

def _fake_runs(tmp_path, monkeypatch, order: int = 1, seed: int = 3):
    """Put synthetic outputs in place of the benches' runs (sp_band, noise, mc, mcp at typ) and
    keep characterize's Monte Carlo tables in tmp_path; returns the per-run columns written."""
    rng = np.random.default_rng(seed)
    n = FM["mc_runs"]

    def col(mean, sd):                  # as the listing prints them (7 digits)
        return np.array([float(f"{x:.6e}") for x in mean + sd * rng.standard_normal(n)])
    cols = {"mc": {"icc": col(8e-3, 3e-4), "vin": col(0.8, 0.003), "nf": col(0.93, 0.02), "s21": col(17.0, 0.3)},
            "mcp": {"icc": col(8e-3, 3e-4), "s21": col(17.0, 0.3), "s11": col(-12.8, 0.4), "nf": col(0.93, 0.02),
                    "s12": col(-26.0, 0.1)}}
    s = s_params(order)

    def run_many(calls, workers=None):
        out = []
        for bench, tag, _ in calls:
            d = tmp_path / tag
            d.mkdir()
            if tag.endswith("_sp_band"):
                sim = sim_with(d, SP_DECK, {"sp.dat": wrdata("frequency", F_HZ[1:5], {
                    **{k: s[k][1:5] for k in ("S_1_1", "S_2_1", "S_1_2", "S_2_2")}, "NF": s["NF"][1:5],
                    "NFmin": s["NF"][1:5], "Rn": s["NF"][1:5], "SOpt": s["S_1_1"][1:5]})})
            elif tag.endswith("_noise"):
                sim = sim_with(d, "wrdata noise.dat inoise_spectrum onoise_spectrum", {"noise.dat": wrdata(
                    "frequency", F_HZ[1:5], {"inoise_spectrum": _inoise(NF_LIN[::order], 27.0),
                                             "onoise_spectrum": np.ones(4)})})
            elif tag.endswith(("_mc", "_mcp")):
                what = tag.rsplit("_", 1)[1]
                names = ("icc", "vin", "mcnf", "mcs21") if what == "mc" else ("icc", "mcs21", "mcs11", "mcnf", "mcs12")
                c = cols[what]
                rows = np.column_stack([c[k.removeprefix("mc")] for k in names])
                sim = sim_with(d, f"print {' '.join(names)} > mc.txt", {"mc.txt": listing(names, rows)})
            else:
                raise AssertionError(f"no synthetic output for {bench} {tag}")
            out.append(sim)
        return out
    monkeypatch.setattr(lb, "run_many", run_many)
    monkeypatch.setattr(lb, "BUILD", tmp_path)
    return cols


def _characterize(tmp_path, benches):
    net = tmp_path / "cell.spice"
    net.write_text("* a cell the synthetic runs never read\n")
    return lb.characterize(netlist=net, view="gates", form="short", corners=["typ"], write_json=False,
                           benches=benches, tag="gates")["typ"]


@pytest.mark.parametrize("order", [1, -1])
def test_characterize_worst_of_noise_and_monte_carlo(tmp_path, monkeypatch, order):
    """NF over the band: its maximum and minimum (in both orders); the mismatch Monte Carlo: the
    worst supply current and NF their maxima, the worst S21 the minimum, the supply current with
    IREF; the mc_lna rows: mean + 3 sigma for the max rows, mean - 3 sigma for S21, the worst run
    on the same side, NF shifted by the noise bench's NF minus the .sp one."""
    cols = _fake_runs(tmp_path, monkeypatch, order)
    r = _characterize(tmp_path, ("sp_band", "noise", "mc", "mcp"))
    iref = r["iref_a"]
    assert r["nf_max_db"] == pytest.approx(10 * math.log10(1.35), abs=1e-6)
    assert r["nf_min_db"] == pytest.approx(10 * math.log10(1.20), abs=1e-6)
    assert r["nf_sp_max_db"] == pytest.approx(1.1, abs=1e-6)
    mc, c = r["mc"], cols["mc"]
    assert mc["runs"] == FM["mc_runs"]
    assert mc["icc_max_a"] == pytest.approx(c["icc"].max() + iref, abs=1e-12)
    assert mc["icc_mean_a"] == pytest.approx(c["icc"].mean() + iref, abs=1e-12)
    assert mc["icc_std_a"] == pytest.approx(np.std(c["icc"], ddof=1), rel=1e-6)
    assert mc["nf_max_db"] == pytest.approx(c["nf"].max(), abs=1e-6)
    assert mc["s21_min_db"] == pytest.approx(c["s21"].min(), abs=1e-6)
    off = 10 * math.log10(1.35) - 1.1
    c = cols["mcp"]
    for fig, x, worse in (("supply_current_a", c["icc"] + iref, +1), ("s21_min_db", c["s21"], -1),
                          ("s11_max_db", c["s11"], +1), ("nf_max_db", c["nf"] + off, +1), ("s12_max_db", c["s12"], +1)):
        m, sd = x.mean(), np.std(x, ddof=1)
        got = r["mcp"][fig]
        assert got["worst"] == pytest.approx(x.max() if worse > 0 else x.min(), abs=1e-6), fig
        assert got["bound_3s"] == pytest.approx(m + worse * 3 * sd, abs=1e-6), fig
        assert r[f"mc_{fig}_3s"] == got["bound_3s"]
    assert r["mcp"]["nf_offset_db"] == pytest.approx(off, abs=1e-6)


# ================================================================== the PVT worst record

ROWS = [{"id": "gain", "measure": "s21_min_db", "kind": "min", "limit": 15.0, "corners": "all"},
        {"id": "nf", "measure": "nf_max_db", "kind": "max", "limit": 1.8, "corners": "all"},
        {"id": "icc", "measure": "supply_current_a", "kind": "max", "limit": 10.0, "scale": 1000.0, "corners": "all"},
        {"id": "nf_typ", "measure": "nf_max_db", "kind": "max", "limit": 1.2, "corners": ["typ"]}]
# corner a: the lower gain (min row) and the higher current (max row, scaled to mA); corner b: the
# higher NF (max row).  A max taken for a min names the other corner.
A = {"s21_min_db": 16.0, "nf_max_db": 1.1, "supply_current_a": 9e-3}
B = {"s21_min_db": 17.0, "nf_max_db": 1.3, "supply_current_a": 8e-3}
WORST = {"gain": {"corner": "a", "value": 16.0, "margin": 1.0},
         "nf": {"corner": "b", "value": 1.3, "margin": 0.5},
         "icc": {"corner": "a", "value": 9.0, "margin": 1.0}}


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_least_margin(order):
    res = dict(list({"a": A, "b": B}.items())[::order])
    assert lb.worst_of({"rows": ROWS}, res) == WORST


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("bad", ["absent", "nan", "inf", "none", "text"])
def test_worst_of_missing_figure_is_worst(order, bad):
    """Corner c lacks the NF (or holds it as NaN, infinity, None, a word), in either place among the
    corners: the NF row's worst is c, recorded as missing; the other rows are as without c."""
    c = dict(B)
    if bad == "absent":
        del c["nf_max_db"]
    else:
        c["nf_max_db"] = {"nan": math.nan, "inf": math.inf, "none": None, "text": "1.3"}[bad]
    res = dict(list({"a": A, "b": B, "c": c}.items())[::order])
    w = lb.worst_of({"rows": ROWS}, res)
    assert w["nf"] == {"corner": "c", "value": None, "margin": None, "missing": True}
    assert w["gain"] == WORST["gain"] and w["icc"] == WORST["icc"]


def _pvt_chip(tmp_path, monkeypatch):
    """A chip whose PVT matrix is two supplies at typ (corners tttt_27C_0.9V and tttt_27C_1V), the
    rows ROWS, and its worst record and matrix results under tmp_path."""
    from ixla.blocks.lna.chip import Chip, load
    ch = load("lna")
    pvt = {"hbt": ["hbt_typ"], "mos": ["mos_tt"], "res": ["res_typ"], "cap": ["cap_typ"], "temp": [27.0],
           "supply": [0.9, 1.0], "worst": str(tmp_path / "worst.yaml")}
    monkeypatch.setattr(lb, "BUILD", tmp_path)
    (tmp_path / "results").mkdir()
    return Chip("lna", dict(ch.spec, rows=ROWS, pvt=pvt), ch.design, ch.design_path)


@pytest.mark.parametrize("missing", [False, True])
def test_record_worst_refuses_a_missing_figure(tmp_path, monkeypatch, missing):
    import json
    import yaml
    chip = _pvt_chip(tmp_path, monkeypatch)
    low, nom = "tttt_27C_0.9V", "tttt_27C_1V"
    corners = {low: dict(B), nom: dict(A)}
    if missing:
        del corners[low]["nf_max_db"]
    (tmp_path / "results" / "lna_pvt_sch.json").write_text(json.dumps(
        {"form": "long", "netlist": "lna_n64.spice", "corners": corners}))
    if missing:
        with pytest.raises(UsageError) as e:
            lb.record_worst(chip, ("sch",))
        one_line(e, "lna_pvt_sch.json", f"row nf has no finite figure at corner {low} (view sch)")
        assert not (tmp_path / "worst.yaml").exists()
        return
    rec = yaml.safe_load(lb.record_worst(chip, ("sch",)).read_text())["rows"]
    view = next(v for v, sfx in chip.spec["views"].items() if sfx == "sch")
    assert {rid: w[view]["corner"] for rid, w in rec.items()} == {"gain": nom, "nf": low, "icc": nom}


@pytest.mark.parametrize("bad", ["absent", "nan", "text", "corner"])
def test_check_printout_names_a_figure_not_measured(bad):
    """benches.check (the short form's printout and the pre/post-layout report): a figure missing,
    not finite or not a number at one corner, or a corner the results lack, is a `not measured`
    line for that row and corner, never a pass; the layout's rows are not a bench's."""
    sp = lb.spec()
    rows = [r for r in sp["rows"] if r["id"] in ("gain_s21", "area")]
    row = next(r for r in rows if r["id"] == "gain_s21")
    good = row["limit"] / row.get("scale", 1.0) + 1.0
    corners = {c: {row["measure"]: good} for c in ("typ", "slow", "fast")}
    spec_ = dict(sp, rows=rows, _corner_names=list(corners))
    spec_["rows"] = [dict(r, corners=list(corners)) if r["id"] == "gain_s21" else r for r in rows]
    assert lb.check(corners, spec_) == []
    if bad == "corner":
        del corners["slow"]
    else:
        corners["slow"][row["measure"]] = {"absent": None, "nan": float("nan"), "text": "12.0"}[bad]
        if bad == "absent":
            del corners["slow"][row["measure"]]
    got = lb.check(corners, spec_)
    assert len(got) == 1 and got[0].startswith("gain_s21 slow: not measured"), got
