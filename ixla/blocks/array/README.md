# array — parallel npn13G2 arrays (`hbt_array_n<N>`, N = 1…128)

N kit npn13G2 units (Nx=1, 0.07 × 0.9 µm) tiled by `ixla/layout/tiler.py` on the pitch of their
p-tap rings (the rings abut into one substrate mesh), joined by Metal2 collector/base straps and
Metal3 emitter columns sized for the design current (EM rule `ixla/layout/em_rules.yaml`).

**Pins**: C, B, E, SUB.  The generator has no fault option: the planted faults are transforms
the tests apply to copies (`tests/faults/array.py`).

| file | what |
|---|---|
| `layout.py` | the unit measured from the kit PCell, the strap plan per arrangement, `hbt_array(n)` |
| `views.py` | GDS, SPICE, CDL, symbol, LEF written together (atomically) into `build/cells/hbt_array_n<N>/` |
| `lib.py` | merged libraries in `build/lib/` |
| `va.py`, `va_check.py` | Verilog-A model extracted from the kit model and checked against it |
| `cmd.py` | `ixla array` |

**Regenerate and check**
```
make array N=16 && make drc-array lvs-array N=16
make arrays drc-arrays array-area
pytest tests/test_array.py tests/test_va.py tests/test_faults_array.py
```
Notes: docs/array.md, docs/array_area.md, docs/va_model.md.
