# Verilog-A view of hbt_array_n&lt;N&gt; (`<cell>.va`)

A linear small-signal noise-and-gain model of an array of N parallel npn13G2 units
(Nx=1, le=0.9 µm, we=0.07 µm) at one bias, extracted from the kit's VBIC model in ngspice,
compiled with openvaf and loaded into ngspice through OSDI.

```
make va N=16 [IC=4m] [VCE=1.0]   # build/cells/hbt_array_n16/hbt_array_n16.va and .osdi
make va-check                    # N=16 @ 4 mA and N=4 @ 2 mA vs the transistor-level array
make va-lib                      # copy all built .va/.osdi to build/lib/va/
```
IC is the total collector current (default 0.25 mA per unit, the LNA's density: 4 mA at N=16).
Code: `ixla/blocks/array/va.py` (extraction + writer + compile), `ixla/blocks/array/va_check.py` (check),
benches `benches/op_hbt_array.cir`, `benches/sp_va_vs_hbt_array.cir`, tests `tests/test_va.py`.

## What the model contains

Module `hbt_array_n<N>(C, B, E, SUB)`, every element per unit and scaled by the parameter `n`
(n units in parallel), plus the array's strap resistors at the pins:

```
B --rb_strap-- bt --rbx-- bx --rbi-- bi --[g_pi || c_pi || 2qIB]-- ei --re-- et --re_strap-- E
                           |          `--c_mu--.                        |
                           `-----c_bcx---------+-- ci --rc-- ct --rc_strap-- C
               ci --[gm·V(bi,ei) || g_o || 2qIC]-----------------------'
               ci --c_cs-- si --[r_sub || c_sub]-- SUB        bt--c_beo--et   bt--c_bco--ct
```
| element | meaning | source |
|---|---|---|
| gm, g_pi | transconductance, input conductance at the internal junction | .op of one kit unit (gm refined by the Y fit) |
| g_o | output conductance at RF | Y fit (VBIC's DC `go` is negative from self-heating, not valid at GHz) |
| c_pi | B'E' depletion + diffusion | .op `cbe`, refined by the Y fit |
| c_mu, c_bcx | internal and extrinsic B-C capacitance (c_bcx sits between rbx and rbi, as VBIC's cbep) | .op `cbc`, `cbep`, refined by the Y fit |
| c_cs, r_sub, c_sub | collector-substrate junction, the kit subckt's Rsub‖Csub | .op `cbcp` (Y fit); kit subckt |
| c_beo, c_bco | B-E / B-C overlap capacitances (VBIC cbeo, cbco) | kit model card |
| rbx, re | extrinsic base and emitter resistance, temperature-scaled (xrb, xre) to the unit's self-heated temperature | kit model card |
| rbi | intrinsic base resistance at the bias (VBIC rbi/qb) | .op `gx` |
| rc | rcx + the quasi-saturating rci, as one effective resistance | Y fit |
| rb/re/rc_strap | the layout's strap + via resistance | Z(layout netlist) − Z(kit units) |
| ic, ib | total collector / base current: shot noise 2qIC (C'-E'), 2qIB (B'-E') | .op |

Noise: `white_noise` 4kT/R on rbx, rbi, re, rc, r_sub and the straps (T = simulator temperature,
as ngspice's VBIC uses the circuit temperature for thermal noise), shot 2qIC and 2qIB.
Flicker noise is left out (VBIC's kf/af corner is far below 0.5 GHz).

**ngspice's VBIC adds rbp's thermal noise across the emitter resistor** (`vbicnoise.c` evaluates
the `_rbp` source between the emitter nodes with rbp's conductance; the kit's rbp is 22 Ω per
unit, re is 28.4 Ω).  Measured with `.noise` on one unit at 0.25 mA: the `_rbp` term is 1.29 × the
`_re` term (= re/rbp).  Physically rbp sits in the collector-substrate path and adds no noise at
the emitter.  The model reproduces the simulator (parameter `kit_rbp_noise = 1`, default, term
`rbp_kit`); `kit_rbp_noise = 0` gives the physical noise, 0.15 dB (N=16, 4 mA) to 0.41 dB (N=4,
2 mA) lower NF — see the last column of the tables.  The transistor-level LNA simulations carry
the same artefact.

## DC: a linear model

The model carries no DC current: it is the linearisation around the stated bias, and its
terminal voltages are deviations from that bias point.  In an AC / noise / .sp bench either
AC-couple it or tie its pins at 0 V DC (e.g. the same bias feeds as the transistor-level bench
with 0 V sources).  The bias is carried as parameters: `ic`, `ib` (they set the shot noise),
`vce`, `tamb`, `dtj` (self-heating rise, informational).  `n` may be changed (units in parallel
at the same per-unit bias); to change the per-unit bias, regenerate (`make va N= IC= VCE=`).

Example (ngspice):
```
.model q16 hbt_array_n16
N1 c b 0 0 q16
.control
pre_osdi build/cells/hbt_array_n16/hbt_array_n16.osdi
...
```

## How the values are extracted (`ixla.blocks.array.va.extract`)

1. **.op** (`benches/op_hbt_array.cir`): a servo holds the collector current exactly: base at
   0 V through a 0 V sense source, the emitter pulled by a current source of IC plus a CCCS
   copying the base current, collector and substrate following the emitter through VCVSs (VCE,
   0 V).  One kit unit at IC/N gives the VBIC internals (`@q.xu.qnpn13g2[gm|gpi|gx|cbe|cbc|cbep|
   cbcp|ic|ib]`, temperature rise `v(xu.t)`); the array itself, same servo, gives its terminal
   VBE for the AC bench.
2. **Model card**: rbx, re, rbp, rcx, rci, cbeo, cbco and the subckt's Rsub/Csub are read from
   `sg13g2_hbt_mod.lib` at Nx=1 with the corner's `vbic_*` multipliers from `cornerHBT.lib`.
3. **.sp** (`benches/sp_va_vs_hbt_array.cir`): Y-parameters of N kit units biased at that VBE and
   VCE (1 mH feeds, 1 µF blocks, de-embedded), 20 points/decade from 0.1 to 20 GHz.  c_pi, c_mu,
   c_bcx, c_cs, gm, g_o and rc are fitted (least squares on log values, each Y_ij normalised to
   its mean magnitude) over 0.3–10 GHz; all resistances that make noise except rc stay at their
   .op/card values (fitting them too is ill-posed: gm and re trade off).  Fit residual 0.2 %
   rms at N=16, 4 mA; 0.5 % at N=4, 2 mA.
4. **Straps**: when `build/cells/<cell>/<cell>.spice` (the layout helper's netlist) exists,
   Z(layout) − Z(kit units) = [[rb+re, re], [re, rc+re]] for lumped pin resistors; medians of
   the real parts over 0.5–3 GHz.  A second pass re-extracts the units at the VCE they really
   see (VCE − IC·(rc+re)).  On `tests/cases/hbt_array_n4_straps.spice` (RB 3, RE 0.5, RC 1.5 Ω)
   it reads re 0.4995, rc 1.499, rb 3.31 Ω: rb comes out ~10 % high (the substrate return does not
   pass through the emitter strap, so the Z form is not exact), which costs +0.006 dB (N=16) to
   +0.009 dB (N=4) of NF in the comparison below.  N=16 layout straps read: rb 0.398
   (netlist 0.316), re 0.1294 (0.1295), rc 0.2203 (0.2204) Ω.

Values at the LNA's bias (per unit; N=16, 4 mA total, VCE 1 V, 27 °C, hbt_typ; unit self-heating
+2.8 K): gm 8.605 mS, g_pi 11.5 µS, g_o 0.92 µS, c_pi 4.57 fF, c_mu 0.361 fF, c_bcx 0.874 fF,
c_cs 1.17 fF, rbx 26.1 Ω, rbi 64.3 Ω, re 28.4 Ω, rc 67.8 Ω, IB 0.321 µA.

## Check (`make va-check`, `tests/test_va.py`)

The same bench simulates the transistor-level array (the layout netlist when it exists, else N
kit units) and the compiled model (feeds at 0 V); `sp ... 1` gives S, Y and ngspice's NF at
50 Ω.  Pass: |ΔS21|, |ΔY21|, |ΔNF| ≤ 0.5 dB at every point from 0.5 to 3 GHz.  The input and
output admittances are compared as |S11|, |S22| vector differences (reported; the test demands
< 0.01).  Note that ngspice's .sp NF is referred to the circuit temperature, not 290 K (a 100 Ω
series resistor between 50 Ω ports reads exactly 4.771 dB at 27 °C; a `.noise` run with T0 = T
agrees with the .sp NF to 1e-4 dB): F(290 K) = 1 + (F − 1)·T/290.  Both sides use the same
definition, so the comparison is unaffected.

Measured (hbt_typ, 27 °C, VCE 1.0 V, reference = the layout netlists with their straps):

N=16, IC=4 mA, VCE=1 V (reference: layout netlist)

| f (GHz) | S21 array (dB) | S21 va (dB) | dS21 | Y21 array (dBS) | Y21 va (dBS) | dY21 | NF array (dB) | NF va (dB) | dNF | NF va, rbp noise off (dB) |
|---|---|---|---|---|---|---|---|---|---|---|
| 0.50 | 20.665 | 20.665 | +0.000 | -19.256 | -19.256 | +0.000 | 1.117 | 1.122 | +0.006 | 0.966 |
| 0.75 | 20.652 | 20.652 | -0.000 | -19.256 | -19.256 | +0.000 | 1.117 | 1.122 | +0.006 | 0.966 |
| 1.00 | 20.634 | 20.634 | -0.000 | -19.256 | -19.256 | -0.000 | 1.117 | 1.123 | +0.006 | 0.966 |
| 1.25 | 20.611 | 20.611 | -0.000 | -19.256 | -19.256 | -0.000 | 1.117 | 1.123 | +0.006 | 0.966 |
| 1.50 | 20.583 | 20.583 | -0.001 | -19.256 | -19.256 | -0.000 | 1.118 | 1.123 | +0.006 | 0.967 |
| 1.75 | 20.550 | 20.549 | -0.001 | -19.256 | -19.256 | -0.000 | 1.118 | 1.123 | +0.006 | 0.967 |
| 2.00 | 20.512 | 20.512 | -0.001 | -19.256 | -19.256 | -0.000 | 1.118 | 1.124 | +0.006 | 0.967 |
| 2.25 | 20.470 | 20.469 | -0.001 | -19.256 | -19.256 | -0.000 | 1.119 | 1.124 | +0.006 | 0.968 |
| 2.50 | 20.423 | 20.422 | -0.001 | -19.256 | -19.256 | -0.000 | 1.119 | 1.125 | +0.006 | 0.968 |
| 2.75 | 20.372 | 20.370 | -0.001 | -19.256 | -19.256 | -0.000 | 1.120 | 1.125 | +0.006 | 0.969 |
| 3.00 | 20.316 | 20.315 | -0.001 | -19.256 | -19.256 | -0.000 | 1.120 | 1.126 | +0.006 | 0.969 |

max |deviation|: S21 0.001 dB, Y21 0.000 dB, NF 0.006 dB (limit 0.5 dB): PASS; input/output match: max |dS11| 0.0003, max |dS22| 0.0007 (vector difference)

N=4, IC=2 mA, VCE=1 V (reference: layout netlist)

| f (GHz) | S21 array (dB) | S21 va (dB) | dS21 | Y21 array (dBS) | Y21 va (dBS) | dY21 | NF array (dB) | NF va (dB) | dNF | NF va, rbp noise off (dB) |
|---|---|---|---|---|---|---|---|---|---|---|
| 0.50 | 12.705 | 12.705 | +0.000 | -27.264 | -27.264 | +0.000 | 2.941 | 2.950 | +0.009 | 2.530 |
| 0.75 | 12.705 | 12.704 | -0.000 | -27.264 | -27.264 | -0.000 | 2.941 | 2.950 | +0.009 | 2.530 |
| 1.00 | 12.704 | 12.704 | -0.000 | -27.264 | -27.264 | -0.000 | 2.941 | 2.950 | +0.009 | 2.530 |
| 1.25 | 12.703 | 12.703 | -0.000 | -27.264 | -27.264 | -0.000 | 2.941 | 2.950 | +0.009 | 2.530 |
| 1.50 | 12.702 | 12.701 | -0.000 | -27.264 | -27.264 | -0.000 | 2.941 | 2.950 | +0.009 | 2.530 |
| 1.75 | 12.700 | 12.700 | -0.000 | -27.264 | -27.264 | -0.000 | 2.942 | 2.950 | +0.009 | 2.530 |
| 2.00 | 12.698 | 12.698 | -0.000 | -27.264 | -27.264 | -0.000 | 2.942 | 2.951 | +0.009 | 2.530 |
| 2.25 | 12.696 | 12.696 | -0.000 | -27.264 | -27.264 | -0.000 | 2.942 | 2.951 | +0.009 | 2.530 |
| 2.50 | 12.694 | 12.694 | -0.000 | -27.264 | -27.264 | -0.000 | 2.942 | 2.951 | +0.009 | 2.530 |
| 2.75 | 12.692 | 12.691 | -0.000 | -27.264 | -27.264 | -0.000 | 2.942 | 2.951 | +0.009 | 2.530 |
| 3.00 | 12.689 | 12.688 | -0.000 | -27.264 | -27.264 | -0.000 | 2.942 | 2.951 | +0.009 | 2.531 |

max |deviation|: S21 0.000 dB, Y21 0.000 dB, NF 0.009 dB (limit 0.5 dB): PASS; input/output match: max |dS11| 0.0000, max |dS22| 0.0005 (vector difference)


Other points (max |deviation| over 0.5–3 GHz, layout netlists): N=1 at 0.25 mA: S21 0.000 dB,
NF 0.009 dB; N=64 at 16 mA: S21 0.011 dB, NF 0.006 dB.  Kit units without straps: N=16 at 4 mA,
VCE 1.0 V: S21 0.0006 dB, Y21 0.0003 dB, NF 0.0001 dB; N=16 at 4 mA, VCE 0.6 V: S21 0.0005 dB,
NF 0.0001 dB; N=4 at 6 mA (1.5 mA/unit, quasi-saturation): S21 0.003 dB, Y21 0.004 dB, NF
0.0004 dB.  The test also plants a wrong model (gm −20 %) and asserts the check fails.

## Pitfalls found

- Bias feeds of 1 H / 1 F in an `.sp` bench make the matrix ill-conditioned: Y jitters by
  ~1e-3 relative from point to point (Z differences of several 0.1 Ω).  1 mH / 1 µF, then
  de-embedding them, gives smooth data.
- An `.sp` deck with a single port printed nothing here (no error); two ports work.
- VBIC `.op` exposes no rbx, re or rcx and gives cbex = cbcx = 0 for this card (wbe = 1): the
  overlap capacitances cbeo/cbco are not in the `.op` list and come from the card.
