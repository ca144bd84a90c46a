"""The session's long sign-off runs (tests/conftest.py starts them at the first test).

Each runs in a process of its own: two threads of one process must not build layouts at once
(the kit's PCells live in one shared KLayout library, and the kit's PCell code keeps module
state), and CI at 6360627 failed so, the converter's layout with an IndexError and the
comparator's GDS unreadable to the DRC deck, when the LNA's and the converter's layouts were
built in threads beside a test that built its own.  A function here takes its folder (if its
table row names one) and the result of the run it follows (if any), and returns what the
fixture hands the tests (picklable)."""
from concurrent.futures import ThreadPoolExecutor


def lna_sch():
    from ixla.blocks.lna import benches as lb
    return lb.characterize(form="short", view="sch_test", write_json=False)


def lna_layout(root):
    from ixla.blocks.lna import layout as lna, netlist as nl
    from ixla.signoff.drc import run_drc
    from ixla.signoff.lvs import run_lvs
    n, ic, kw = lna.design_kw()
    cell = lna.lna_layout(n, ic, **kw)
    gds, cdl = root / f"{cell.name}.gds", root / f"{cell.name}_layout.cdl"
    cell.write(str(gds))
    cdl.write_text(lna.layout_cdl(n, ic, **kw))
    with ThreadPoolExecutor(max_workers=2) as ex:
        d = ex.submit(run_drc, gds, cell.name, root / "drc")
        v = ex.submit(run_lvs, gds, cdl, cell.name, root / "lvs", ports=nl.pins(nl.LnaParams(n=n, ic=ic, **kw)))
        drc, lvs = d.result(), v.result()
    return {"root": root, "n": n, "gds": gds, "cdl": cdl, "top": cell.name, "drc": drc, "lvs": lvs}


def lna_pex(lay):
    from ixla.blocks.lna import benches as lb
    from ixla.blocks.lna import signoff as so
    from ixla.signoff.reduce import reduce
    out = so.extract(lay["gds"], lay["top"], lay["cdl"], lay["root"] / "pex.spice")
    red = lay["root"] / "pex_red.spice"
    reduce(out, red)
    figs = lb.characterize(red, lay["top"], view="pex_test", write_json=False)
    return {"netlist": out, "reduced": red, "corners": figs}


def adc_sch(root):
    import ci_scope
    from ixla.blocks.adc import adc_benches as ab
    return ab.characterize("short", 6, corners=list(ci_scope.ADC_CORNERS), out=root / "adc_sch.json",
                           resume=False, log=_quiet, jitter=ci_scope.ADC_JITTER)


def _quiet(*_):
    pass


def adc_layout(root):
    from ixla.blocks.adc import converter_layout as cl
    return cl.signoff(root, drc_bits=(4,), lvs_bits=(4, 6))


# name -> (function, its folder under pytest's tmp, the run it follows); started in this order
TABLE = {"adc_sch": (adc_sch, "adc_sch", None),
         "lna_layout": (lna_layout, "lna_signoff", None),
         "lna_pex": (lna_pex, None, "lna_layout"),
         "adc_layout": (adc_layout, "adc_layout", None),
         "lna_sch": (lna_sch, None, None)}


def _cpu() -> float:
    """CPU seconds of this process and of the programs it ran and waited for."""
    import resource
    a, b = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return a.ru_utime + a.ru_stime + b.ru_utime + b.ru_stime


def run(name, *args):
    """TABLE[name]'s function on `args`, in the calling (pool) process: (its result, the CPU
    seconds it took with the programs it ran, its wall seconds), for the stage table."""
    import time
    c0, t0 = _cpu(), time.monotonic()
    out = TABLE[name][0](*args)
    return out, _cpu() - c0, time.monotonic() - t0
