# Leaf cells the short test builds and signs off (DRC full deck without density, LVS against
# the CDL made from the same parameters).  One entry per cell: generator and parameters.
- {leaf: nmos_mirror, params: {ratio: 4, w: 2.0, l: 0.5, nf: 2}}
- {leaf: nmos_mirror, params: {ratio: 1, w: 10.0, l: 0.5, nf: 2, split_sources: true}}
- {leaf: resistor, params: {kind: rppd, w: 1.0, l: 5.0}}
- {leaf: resistor, params: {kind: rhigh, w: 0.5, l: 4.0}}
- {leaf: resistor, params: {kind: rsil, w: 0.5, l: 3.0}}
- {leaf: capacitor, params: {w: 10.0, l: 10.0}}
