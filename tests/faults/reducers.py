"""DELIBERATE TEST BUG: damaged stand-ins of the product's reducers, each a wrapper around the
real function (or a changed copy of a table it reads) that a test puts in the real one's place
with monkeypatch.setattr, in the test's own process only, to show that the check named for it (a
cross-check, or the comparator record's digest) fails on the damaged one and holds on the real one.  Nothing under ixla/ imports this
module and no file of the product is changed.

    ADC (ixla.blocks.adc.adc_benches, adc_b6 short form)   the cross-checks of the dynamic,
        static and metastability figures (tests/test_crosscheck_adc_*.py);
    the comparator record (ixla.blocks.adc.comp_benches)   the record's digest;
    LNA (ixla.blocks.lna.benches, ixla.signoff.res_rating, ixla.blocks.lna.signoff, lna_n64)
        the cross-checks of the linear, DC, large-signal, Monte Carlo and area figures
        (tests/test_crosscheck_lna_*.py).

Each function takes the real function (or table) and returns the damaged one; the two
*_max_made_min return the builtin min, to stand for the name max in the module they name.
"""
from __future__ import annotations

import math

import numpy as np

_DYN = "tests/test_crosscheck_adc_dynamic.py"
_META = "tests/test_crosscheck_adc_meta.py"
_STAT = "tests/test_crosscheck_adc_static.py"
_LIN = "tests/test_crosscheck_lna_linear.py"
_LARGE = "tests/test_crosscheck_lna_large.py"


def _changed(real, change):
    """real(*a, **k) with change(result) applied to a copy of its dict."""
    def planted(*a, **k):
        r = dict(real(*a, **k))
        change(r)
        return r
    return planted


# ---------------------------------------------------------------- the flash converter, dynamic figures
def sfdr_sign_flipped(spectrum_metrics):
    """DELIBERATE TEST BUG: the FFT reducer's SFDR in dBc with its sign flipped (spur over signal);
    the SFDR cross-check (harmonic sine fit, low frequency and near Nyquist) must catch it."""
    return _changed(spectrum_metrics, lambda r: r.update(sfdr_dbc=-r["sfdr_dbc"]))


def sfdr_smallest_spur(spectrum_metrics):
    """DELIBERATE TEST BUG: the FFT reducer's SFDR taken against the smallest spur of the spectrum
    instead of the largest (min for max); the SFDR cross-check (harmonic sine fit) must catch it."""
    def planted(codes, b, m):
        r = dict(spectrum_metrics(codes, b, m))
        x = np.asarray(codes, float) - (2 ** b - 1) / 2
        p = np.abs(np.fft.rfft(x)) ** 2
        p[0] = 0.0
        rest = np.delete(p, m)
        r["sfdr_dbc"] = float(10 * np.log10(p[m] / rest[rest > 0].min()))
        return r
    return planted


def analog_power_doubled(static_reduce):
    """DELIBERATE TEST BUG: the static bench's reducer reports twice the analog power (so the total
    power and the FoM are off too); the power and FoM cross-checks (second bench, edge energy)
    must catch it."""
    return _changed(static_reduce, lambda r: r.update(p_analog_w=2 * r["p_analog_w"]))


def cin_doubled(cin_reduce):
    """DELIBERATE TEST BUG: tran_adc_cin's reducer reports twice the input capacitance; the Cin
    cross-check (AC admittance) must catch it."""
    return lambda sim: 2 * cin_reduce(sim)


def latency_one_edge_late(latency_of):
    """DELIBERATE TEST BUG: latency_of reports the latency one clock edge late (one cycle more, as
    if the sampling edge were taken one edge early); the latency cross-check (code step) must
    catch it."""
    def planted(*a, **k):
        lat, bad = latency_of(*a, **k)
        return (None if lat is None else lat + 1), bad
    return planted


# ---------------------------------------------------------------- metastability
TAU_FACTORS = {"tau_x2": 2.0, "tau_half": 0.5, "tau_sign": -1.0}


def p_meta_doubled(p_meta_of):
    """DELIBERATE TEST BUG: p_meta_of reports twice the metastability error rate; the p_meta
    cross-check (direct count of undecided comparisons: the window pairs and p_meta) must catch
    it."""
    def planted(d, b=6):
        r = p_meta_of(d, b)
        return dict(r, p_meta=2 * r["p_meta"])
    return planted


def tau_scaled(p_meta_of, k: float):
    """DELIBERATE TEST BUG: p_meta_of works with the comparator's regeneration time constants
    (tau, tau_in) multiplied by k (TAU_FACTORS: x2, /2, or the sign flipped); the tau cross-check
    (slope of the counted window) must catch it, and the window pairs on the reconciled
    baseline."""
    def planted(d, b=6):
        return p_meta_of(dict(d, tau=k * d["tau"], tau_in=k * d["tau_in"]), b)
    return planted


# ---------------------------------------------------------------- static figures
def _linearity_changed(linearity, change):
    def planted(th, q=None):
        r = linearity(th, q)
        change(r, np.asarray(th, float))
        return r
    return planted


def dnl_min_for_max(linearity):
    """DELIBERATE TEST BUG: the converter's linearity reducer reports the smallest |DNL| as the
    largest; the DNL cross-checks (transistor-level ramp histogram, second reducer) must catch
    it."""
    return _linearity_changed(linearity, lambda r, th: r.update(dnl_max_lsb=float(np.abs(r["dnl"]).min())))


def inl_doubled(linearity):
    """DELIBERATE TEST BUG: the converter's linearity reducer reports twice the INL; the INL
    cross-checks (ramp histogram, second reducer) must catch it."""
    return _linearity_changed(linearity, lambda r, th: r.update(inl_max_lsb=2 * r["inl_max_lsb"]))


def missing_codes_sign_flipped(linearity):
    """DELIBERATE TEST BUG: the converter's missing-code test with its sign flipped (code widths
    >= 0 counted as missing instead of <= 0); the missing-code and sample-rate cross-checks (ramp
    histogram) must catch it."""
    def flip(r, th):
        w = np.diff(th) / ((th[-1] - th[0]) / (len(th) - 1))
        r.update(missing_codes=int(np.sum(-w <= 0)))
    return _linearity_changed(linearity, flip)


# ---------------------------------------------------------------- the comparator's record
def cload_doubled(conditions):
    """DELIBERATE TEST BUG: the comparator benches' conditions with the load capacitance doubled
    (conditions as read now, cload x2); the comparator record's digest (comp_benches.record_digest
    against converter.yaml's comp_record) must change."""
    cond = conditions()
    return lambda: dict(cond, cload=cond["cload"] * 2)


# ---------------------------------------------------------------- the LNA, linear and DC figures
def s21_doubled(reduce_sp):
    """DELIBERATE TEST BUG: the S-parameter reducer reports S21 in dB twice its value; the S21
    cross-check (two terminated .ac runs) must catch it."""
    return _changed(reduce_sp, lambda r: r.update(s21_min_db=2 * r["s21_min_db"]))


def s12_sign_flipped(reduce_sp):
    """DELIBERATE TEST BUG: the S-parameter reducer reports S12 in dB with its sign flipped; the S12
    cross-check (two terminated .ac runs) must catch it."""
    return _changed(reduce_sp, lambda r: r.update(s12_max_db=-r["s12_max_db"]))


def nf_band_minimum(nf_from_noise):
    """DELIBERATE TEST BUG: the NF reducer reports the band's minimum NF at every frequency, so the
    worst in band is the minimum; the NF cross-check (the .sp noise vector referred to T0) must
    catch it."""
    def planted(d, t, rs=50.0):
        nf = nf_from_noise(d, t, rs)
        return np.full_like(nf, nf.min())
    return planted


def benches_max_made_min():
    """DELIBERATE TEST BUG: put in place of the builtin max in ixla.blocks.lna.benches (the name the
    module looks up), every max() that module calls becomes min(): among them reduce_op's, so the
    lowest VCE over the npn13G2 devices is reported as the highest (and the lowest VDS over the
    nmos); the VCE cross-check (a settled power-up transient) must catch it."""
    return min


def res_rating_max_made_min():
    """DELIBERATE TEST BUG: put in place of the builtin max in ixla.signoff.res_rating, the least
    loaded and the coolest kit resistor are reported as the most loaded and the hottest; the
    resistor current-density and temperature-rise cross-checks (transient voltages and the kit's
    equations by hand) must catch it."""
    return min


# ---------------------------------------------------------------- the LNA, large-signal, MC and area
def bbox_width_doubled(bbox_um):
    """DELIBERATE TEST BUG: the sign-off's bounding-box reader reports twice the cell's width (so
    twice its area); the area cross-check (gdstk's reading of the same GDS) must catch it."""
    def planted(gds, top):
        w, h = bbox_um(gds, top)
        return 2 * w, h
    return planted


def p1db_input_power_scaled(p1db, factor: float):
    """DELIBERATE TEST BUG: the P1dB reducer reads the input amplitudes sqrt(factor) times their
    value, so the input power is off by 10 log10(factor) dB (+-3.01 dB for 2 and 0.5); the P1dB
    cross-check (cubic power series from three small powers) must catch it."""
    return lambda sims, amps_v, *a: p1db(sims, [x * math.sqrt(factor) for x in amps_v], *a)


def iip3_wrong(iip3, how: str):
    """DELIBERATE TEST BUG: the IIP3 reducer with the intercept on the wrong side of the input power
    (how="sign": pin - (pout - pim3) / 2) or the IM3 taken at 4:1 instead of 3:1 (how="slope":
    pin + (pout - pim3) / 3), from the sweep's first point; the IIP3 cross-check (the power
    series' intercept) must catch it."""
    def bad(sims, amps_dbm, f1, f2, window, tstop):
        r = iip3(sims, amps_dbm, f1, f2, window, tstop)
        s = r["ip3_sweep"][0]
        dp = s["pout_dbm"] - s["pim3_dbm"]
        r["iip3_dbm"] = {"sign": s["pin_dbm"] - dp / 2,
                         "slope": s["pin_dbm"] + dp / 3}[how]
        return r
    return bad


def mc_bound_wrong_side(mc_figs, fig: str):
    """DELIBERATE TEST BUG: the Monte Carlo reducer's table (benches.MC_FIGS) with figure `fig`'s
    sign flipped, so its bound is taken on the wrong side (mean - 3 sigma for a max row, mean +
    3 sigma for the min row); the second-seed cross-check of the row's bound must catch it."""
    return tuple((c, f, -s if f == fig else s) for c, f, s in mc_figs)


# ---------------------------------------------------------------- the list docs/faults.md is made of
def _rows(cell: str, test_file: str, method: str, rows) -> list[dict]:
    """FAULTS entries of one cell and test file: rows of (fault, damage, figure checked, test)."""
    return [dict(cell=cell, fault=f, damage=d, check=f"{c} cross-check ({method})", test=f"{test_file}::{t}")
            for f, d, c, t in rows]


FAULTS = (
    _rows("adc_b6", _DYN, "ixla.blocks.adc.crosscheck_dynamic", [
        ("sfdr_sign_flip", "FFT reducer's SFDR (dBc) with its sign flipped", "SFDR (low frequency, near Nyquist)",
         "test_planted_sfdr_sign_flip_is_caught"),
        ("sfdr_min_spur", "FFT reducer's SFDR against the smallest spur instead of the largest", "SFDR",
         "test_planted_sfdr_min_for_max_is_caught"),
        ("analog_power_x2", "static bench's reducer reports twice the analog power", "total power and FoM",
         "test_planted_power_factor_two_is_caught"),
        ("cin_x2", "tran_adc_cin's reducer reports twice the input capacitance", "Cin",
         "test_planted_cin_factor_two_is_caught"),
        ("latency_plus_one", "latency_of reports the latency one clock edge late", "latency",
         "test_planted_latency_one_edge_late_is_caught")])
    + _rows("adc_b6", _META, "ixla.blocks.adc.crosscheck_meta", [
        ("p_meta_x2", "p_meta_of reports twice the metastability error rate", "p_meta window and p_meta",
         "test_planted_p_meta_x2_fails"),
        *[(name, f"p_meta_of works with tau and tau_in x {k:g}", "tau (both corners)",
           f"test_planted_tau_error_fails[{name}]") for name, k in TAU_FACTORS.items()]])
    + _rows("adc_b6", _STAT, "ixla.blocks.adc.crosscheck_static", [
        ("dnl_min_for_max", "linearity reducer reports the smallest |DNL| as the largest",
         "DNL (ramp histogram, second reducer)", "test_planted_min_for_max_dnl_is_caught"),
        ("inl_x2", "linearity reducer reports twice the INL", "INL (ramp histogram, second reducer)",
         "test_planted_inl_factor_two_is_caught"),
        ("missing_codes_sign", "missing-code test counts widths >= 0 instead of <= 0",
         "missing-code and sample-rate (ramp histogram)", "test_planted_sign_flip_in_missing_codes_is_caught")])
    + [dict(cell="adc_comp_w6_l1", fault="cload_x2", damage="comparator bench conditions with the load capacitance doubled",
            check="comparator record digest (comp_benches.record_digest against comp_record)",
            test="tests/test_adc_converter.py::test_comparator_record_is_of_this_comparator")]
    + _rows("lna_n64", _LIN, "ixla.blocks.lna.crosscheck_linear", [
        ("s21_x2", "S-parameter reducer reports S21 (dB) twice its value", "S21", "test_planted_s21_doubled"),
        ("s12_sign", "S-parameter reducer reports S12 (dB) with its sign flipped", "S12",
         "test_planted_s12_sign_flipped"),
        ("nf_band_min", "NF reducer takes the band's minimum for its maximum", "NF", "test_planted_nf_min_over_band"),
        ("vce_min", "max() in ixla.blocks.lna.benches made min(): the lowest VCE reported", "VCE",
         "test_planted_vce_min_over_devices"),
        ("res_min", "max() in ixla.signoff.res_rating made min(): the least loaded resistor reported",
         "resistor current-density and temperature-rise", "test_planted_resistor_min_over_devices")])
    + _rows("lna_n64", _LARGE, "ixla.blocks.lna.crosscheck_large", [
        ("area_width_x2", "sign-off's bounding-box reader reports twice the width", "area (gdstk's reading of the GDS)",
         "test_planted_area_factor_caught"),
        *[(f"p1db_pin_{'+' if k > 1 else '-'}3db", f"P1dB reducer's input power x {k:g}", "P1dB",
           f"test_planted_p1db_input_power_caught[{k}]") for k in (2.0, 0.5)],
        *[(f"iip3_{how}", f"IIP3 reducer with {what}", "IIP3", f"test_planted_iip3_error_caught[{how}]")
          for how, what in (("sign", "the intercept on the wrong side"), ("slope", "IM3 taken at 4:1"))],
        *[(f"mc_{fig}_wrong_side", f"Monte Carlo bound of {fig} on the wrong side of the mean",
           f"second-seed mc_{fig}_3s", f"test_planted_mc_min_for_max_caught[{fig}]")
          for fig in ("supply_current_a", "nf_max_db", "s11_max_db", "s21_min_db")]])
)
