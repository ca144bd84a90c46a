# The DC-based noise method on npn13G2 (issue 2)

Reference: Bonen et al. 2022, "Cryogenic Characterization of the High Frequency and Noise
Performance of SiGe HBTs From DC to 70 GHz and Down to 2 K", eqs. (1) and (2) and Fig. 4; parallel-transistor scaling from Weinreb et al. 2007, Sec. II.

## Unit cell
npn13G2 with **Nx = 1, le = 0.9 µm, we = 0.07 µm** (the PCell's fixed emitter). Nx = 1 is the
smallest unit, so an array grows in steps of one emitter and N alone sets Zsopt; the kit's LVS
merges N parallel Nx = 1 units into one device with m = N, which keeps the CDL short. The bias VCE
of the input device is 1.0 V (it sits under the cascode; the cascode's base sets it).

## What is simulated (benches/)
| bench | what it measures |
|---|---|
| `dc_hbt_unit.cir` | IC, IB against VBE (0.55–1.05 V, 2 mV) at VCE = 1 V; beta = IC/IB, gm = dIC/dVBE |
| `sp_hbt_unit.cir` | `.sp` two-port S of N units (m = N) at a VBE, VCE; converted to Y and Z; `.sp` noise gives ngspice's NFmin, Rn, Sopt |
| `noise_hbt_array.cir` | `.noise` NF of N units from a source Zs = Rs + jXs at the same bias |

The DC sweep fixes VBE for an IC per unit (log interpolation); every other bench runs at that VBE,
so all figures of a point share one operating point (self-heating included, as the model has it).

## rE and rB (Fig. 4)
* rE = Re{Z12} at large current in saturation (VCE = 0.2 V, VBE = 0.95 V), flat over 10–40 GHz.
  It reads 35 Ω at typ/27 °C against the card's RE = 28.5 Ω: in saturation the emitter branch also
  carries the junction's small-signal resistance VT/IE (≈ 4–7 Ω at the 1–1.3 mA there).
* rB(IC) = Re{Z11 − Z12} of the unit at its own bias, at 20 GHz, where it has flattened at
  moderate and high current. At low current density (< ~0.1 mA per unit) Z11 − Z12 still holds
  the intrinsic input impedance at 20 GHz (it is not flat up to 100 GHz), so rB is bounded above
  by the card's unmodulated RBX + RBI (108 Ω at typ/27 °C, read from the kit's model file by
  `ixla/device/model_params.py`, never retyped). Using the plateau below the bound and the bound above it
  keeps eq. (2) within 0.03 dB of ngspice at every tabulated point.
* In saturation rB reads 35–55 Ω: RBI is conductivity-modulated there; the table in
  docs/characterization.md sets these beside the card.

## Eqs. (1), (2) and Zsopt
`ixla/device/noise_params.py` implements eq. (1) (Rn) and eq. (2) (TMIN) as printed, Fmin = 1 + TMIN/T0.
The same noise model — collector shot noise 2qIC, base shot noise 2qIB and thermal noise
4kT(rE + rB), referred to the input of the simulated two-port Y — gives the input noise pair

    vn = v_th − ic/Y21,           in = ib − ic·Y11/Y21
    Svn = 4kT(rE+rB) + 2qIC/|Y21|²  (so Rn = Svn/4kT0 is eq. (1))
    Sin = 2qIB + 2qIC|Y11|²/|Y21|², C = ⟨in vn*⟩ = 2qIC·Y11/|Y21|²
    Ycor = −C/Svn,  Gsopt = √(Sin/Svn − |C|²/Svn² + Gcor²),  Bsopt = Bcor

and TMIN = 2·T0·Rn·(Gsopt − Gcor), which is exactly eq. (2) (`test_eq2_is_the_correlation_model`
checks the two forms agree to 1e-9). Zsopt = 1/(Gsopt + jBsopt). The NF from a source Ys is
F = Fmin + Rn/Gs·|Ys − Ysopt|².

## N parallel units
At a fixed current per unit, N units are N parallel copies: Y ×N, rE and rB ×1/N, so Rn and Zsopt
scale by 1/N and TMIN stays. `ixla/device/sizing.py` computes the unit once over 25 currents per unit
(20 µA–2 mA) and scales; `ixla noise` simulates the array itself (m = N), so the tests compare
the scaling against the direct simulation too.

## Agreement with ngspice (typ, 27 °C; full table in docs/characterization.md)
* Near the optimum — eq. (2) NFmin against ngspice `.noise` with the source at the method's Zsopt:
  within **0.03 dB** at every point (N = 8–128, 4–8 mA, 0.5 and 3 GHz). Test bound: **0.10 dB**.
* At 50 Ω — F from (Fmin, Rn, Ysopt) against ngspice `.noise` with Rs = 50 Ω: the method reads
  0.01–0.10 dB **high**. Its Rn is 8–15 % above ngspice's `.sp` Rn: the lumped Re{Z11 − Z12}
  takes the whole intrinsic base resistance as a thermal source in series with the input, where
  the VBIC model's RBI is modulated by the base charge and its noise partly correlates with the
  base current noise (correlation the method neglects). The error matters only away from the
  optimum, where Rn weights it (|Ys − Ysopt|² large: small N). Test bound: eq. − ngspice in
  **[−0.02, +0.15] dB**: the method must stay conservative, and 0.15 dB is the largest gap seen
  (0.10 dB at N = 16) plus 0.05 dB for corner and temperature spread.
* ngspice's own `.sp` NFmin sits 0.01–0.07 dB below eq. (2) and its Ropt 2–10 % below; near
  Ropt = 50 Ω (N = 256, 20 µA per unit, 2 GHz) .sp puts Ropt lower still, which the sizing test
  bounds at 25 %.

## Sizing (`ixla size`)
Over N = 1…256 and the current grid, keep (N, IC) with IC ≤ the budget; among those with
Re(Zsopt) within 10 % of 50 Ω take the lowest NF at 50 Ω, then least current, then least N. The
frequency matters: Ropt per unit falls with frequency (the unit's input capacitance), so at
0.5–1 GHz no array reaches 50 Ω under 10 mA (the best is ~110 Ω with N ≈ 230), while at 2 GHz
N = 256 at 5 mA does (20 µA per unit) and at 3 GHz N ≈ 190 at 10 mA. Where the target cannot be
met, `ropt_target_met` is false and the lowest-NF point is returned.
