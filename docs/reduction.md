# Reduced RC parasitic netlist (issue 11, "Speed")

`ixla.signoff.reduce.reduce(netlist_in, netlist_out, keep=(), tol=1e-3, f_max=20e9, max_fill=2)`
reads a post-layout subckt written by `ixla.signoff.pex` (kit devices as `X` lines, the
interconnect as R and C) and writes a smaller RC network with **the same `.SUBCKT` line (same
ports, same order) and every device line unchanged**. Command line:

    python -m ixla.signoff.reduce IN.pex.spice OUT.spice [--tol 1e-3] [--fmax 20e9] [--max-fill 2] [--keep a,b] [--check]

`--check` also prints the admittance error defined below. On lna_n64 it runs in 0.6 s.

## Method: TICER node elimination with fill-in control

Sheehan, "TICER: Realizable reduction of extracted RC circuits", ICCAD 1999. Write the
network as Y(s) = G + sC. An internal node n with conductances g_k (sum G_n) and capacitances
c_j (sum C_n) to its neighbours has the time constant tau_n = C_n / G_n. Gaussian elimination of
its row gives between neighbours k and l the admittance y_k y_l / (G_n + s C_n), y = g + s c.
To first order in s tau_n that is

* a conductance g_k g_l / G_n between every pair of resistive neighbours: the star-mesh
  (Y-Delta) transform, **exact at DC** (every operating point, supply current and VCE is the
  full network's to rounding);
* a capacitance c_j g_k / G_n between each capacitive neighbour j and each resistive neighbour
  k: the node's charge is shared by the DC voltage-divider weights, so the capacitance
  between any two nets is conserved exactly (the sum over k is c_j).

The neglected terms are -s g_k g_l C_n / G_n^2 (a negative capacitance, relative size
omega tau_n against g_k g_l / G_n) and s^2 c_j c_m / G_n (relative size omega tau_n against
s c_j). **Bound:** a node is eliminated only if omega_max tau_n <= tol, with omega_max =
2 pi f_max; each elimination changes the admittance between its neighbours by a relative
amount <= tol. Defaults: f_max = 20 GHz (the top of the stability sweep; the transient's 2 GHz
tone and its harmonics are far below), tol = 1e-3. Series resistors are the special case of a
node with two resistors and no capacitor (exact); parallel elements merge exactly.

Never eliminated: every port, every device terminal (any token of a non-R/C line), node `0`,
every bare net name (nodes without a `.`: kpex names internal nodes `<net>.<n>.<layer>`, and
the benches probe the bare names, e.g. `.nodeset v(xdut.col)` and the VCE reduction) and the
`keep` list. Order: minimum fill first; a node is eliminated only if it adds at most
`max_fill` elements (new R pairs plus new C pairs minus the ones it removes), otherwise full
elimination would turn each net into a dense mesh among its device terminals (tried: 14 388 R
and 20 521 C for lna_n64, slower than the input).

**No capacitor is dropped** and no threshold is applied to capacitance: every capacitor's
charge moves to the surviving neighbours. The only approximation is the omega tau bound.

Error check without devices: `admittance_error(full, reduced)` solves both RC networks
exactly (sparse Schur complement) for the admittance matrix at the reduced netlist's nodes at
0.1, 2 and 20 GHz and returns max |Y_red - Y_full|_ij / sqrt(|Y_ii Y_jj|): 1.9e-3 on lna_n64
(the per-step bound 1e-3 accumulates over neighbouring eliminations).

## lna_n64 (kpex 2.5D RC, 95 devices)

| | nodes | R | C |
|---|---|---|---|
| full extraction | 4992 | 8836 | 17 031 |
| reduced (defaults) | 754 | 1494 | 6840 |

Of the 754 nodes, 337 are kept by rule, 39 stay because omega tau > tol, 378 because of fill.

Figures, short form, full vs reduced netlist, same benches (ngspice 45, default solver):

| figure | corner | full | reduced | reduced - full |
|---|---|---|---|---|
| S21 min (dB) | typ / slow / fast | 17.08142 / 15.89603 / 17.52937 | same | -4.8e-6 / -4.2e-6 / -4.7e-6 dB |
| NF max (dB) | typ / slow / fast | 0.94612 / 1.47683 / 0.66843 | same | -8.7e-6 / -1.2e-5 / -7.0e-6 dB |
| S11 max (dB) | typ / slow / fast | -16.69736 / -10.49853 / -17.66676 | same | -7.5e-6 / +1.5e-5 / +1.2e-5 dB |
| mu min | typ / slow / fast | 1.04521 / 1.04270 / 1.04902 | same | < 1e-9 relative |
| supply current (mA) | typ / slow / fast | 8.14029 / 7.43292 / 9.00782 | same | -1.2e-7 / -1.3e-7 / -1.1e-7 relative |
| VCE max (V) | typ / slow / fast | 0.88234 / 0.95973 / 0.99037 | same | 0 / 0 / -1e-7 relative (print resolution) |
| input P1dB (dBm) | typ | -20.58931 | -20.58932 | -9.6e-6 dB |
| MC (20 runs, typ): mean Icc, max NF, min S21 | typ | 7.98222 mA, 0.85595 dB, 18.8323 dB | same | -6e-8 relative, -3.2e-6 dB, 0 (print resolution) |

Every row is within 2e-5 dB (limits asked: 0.02 dB, P1dB 0.05 dB, 0.1 % on currents and voltages).

CPU seconds (ngspice user+sys summed over the runs; 3 corners for sp_band, sp_wide, noise, op;
typ for mc and p1db; 8-core machine with a load average of 7-16 from other work, so take
ratios rather than absolutes):

| bench | full | reduced | full, KLU | reduced, KLU |
|---|---|---|---|---|
| sp_band | 45 | 8 | 10 | 9 |
| sp_wide | 46 | 7 | 11 | 10 |
| noise | 38 | 7 | — (ngspice: no .noise with KLU) | — |
| op | 34 | 7 | 9 | 9 |
| mc | 57 | 11 | 19 | 7 |
| p1db (7 amplitudes) | 1148 | 312 | 309 | 120 |
| sum | 1368 | 352 | | 159 (KLU for p1db only) |

The KLU columns add `.options klu` to the decks (an experiment: the benches do not do this);
the full netlist under KLU gives the same figures as under Sparse 1.3 within 1e-6 dB. The
transient's cost on the reduced netlist is still dominated by the matrix factorisation
(4400 factorisations of a 1500-equation matrix whose RC part couples the 64 units' IN,
emitter and ground nodes): one amplitude takes ~25 s with Sparse 1.3 and ~6 s with KLU
against 139 s and 22 s on the full netlist and 2 s on the schematic.

## Tried and not used

* Moving small coupling capacitors to ground (each node's total C kept, coupling changed by
  <= 1e-2 of it): the transient got 1.8x faster but S11 moved by up to 0.029 dB (fast
  corner): the input's coupling to the emitter net matters.
* Giving an eliminated node's capacitance whole to its dominant resistive neighbour (instead
  of splitting it) when that resistor is <= 1 ohm: S11 moved 0.008 dB; <= 0.2 ohm: 1e-4 dB for
  ~20 % speed. Its error is set by the IR drop across that resistor, which has no local bound,
  so it was left out.
* tol = 1e-2 (max_fill 50): S11 within 4e-4 dB, no faster than the defaults.

## Reproduce

    .venv/bin/python -m ixla.signoff.reduce build/cells/lna_n64/lna_n64.pex.spice build/reduce/lna_red.spice --check
    .venv/bin/python - <<'EOF'
    import resource, json
    from pathlib import Path
    from ixla.blocks.lna.benches import characterize
    for net in ("build/cells/lna_n64/lna_n64.pex.spice", "build/reduce/lna_red.spice"):
        for b in ("sp_band", "sp_wide", "noise", "op", "mc", "p1db"):
            r0 = resource.getrusage(resource.RUSAGE_CHILDREN)
            res = characterize(Path(net), "lna_n64", view="red", benches=(b,), write_json=False,
                               corners=["typ"] if b in ("p1db", "mc") else None, tag=f"red_{Path(net).stem}_{b}")
            r1 = resource.getrusage(resource.RUSAGE_CHILDREN)
            print(net, b, f"{r1.ru_utime + r1.ru_stime - r0.ru_utime - r0.ru_stime:.0f} CPU s",
                  json.dumps({c: {k: v for k, v in f.items() if isinstance(v, float)} for c, f in res.items()}))
    EOF

`tests/test_reduce.py`: known answers on hand-made ladders (the exact R and C of a reduced
ladder and its low-frequency admittance, a device terminal that must stay, a slow node that
must stay, the keep list and bare net names, bad input), and the extracted LNA (the session's
`lna_pex` fixture): reduced vs full, sp_band, sp_wide, noise and op at typ, within the limits
above (~45 s on top of the fixture). The transient is not run in the test (its seven
amplitudes cost ~5 CPU min even reduced); the table above is its validation.
