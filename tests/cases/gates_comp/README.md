# Comparator bench outputs for tests/test_gates_comp.py

Outputs of the flash-ADC comparator's own decks (ixla/blocks/adc/comp_benches.py), run once at the
typical corner (mos_tt, 27 C, 1.2 V) on `comp.spice(comp.design())`, the netlist whose record digest
converter.yaml's `comp_record` carries (de1b97127b03).  Each folder holds what one deck wrote, read
by `Sim(<folder>/deck.cir, "")` (the deck itself is not kept).

| folder | deck | what is kept |
|---|---|---|
| `decision_typ/tran.dat` | `decision_calls` (tran_adc_comp.cir, 28 periods, TIGHT options) | a cut: 428 of 57669 rows, six vectors (below) |
| `trim_typ/trim.dat` | `trim_calls` (tran_adc_comp_trim.cir) | whole: threshold of every trim code |
| `gamma_typ/noise.dat`, `op.dat` | `gamma_calls` (noise_adc_comp_dev.cir) | whole |
| `mc_typ/mc.dat` | `offset_calls(..., runs=3, seed=MC_SEED)` (mc_adc_comp_offset.cir) | whole |

The decision deck's cut keeps the vectors `time v(clk) v(outp) v(outn) v(xdut.lp) v(xdut.ln)` and,
of the rows, only those decision_reduce reads: the first and last row; per clock period the two
rows around the first crossing of CLK = VDD/2 (in [iT + T/4, (i + 1) T]), of |lp - ln| = VDD/2 and
of OUTP = OUTN (each after that edge), the two rows about the decision's read time
(i + 1) T + T/2 - 20 ps; and for the two small decisions nearest their threshold (periods 21 and
23, the ones decision_reduce takes tau from) every row of the growth of |lp - ln| from 2 to 60 mV.
On the cut, decision_reduce and functional_reduce give exactly what they give on the whole file
(every field equal), and those are the recorded figures at mos_tt/27/1.2.

When the comparator is re-recorded (a new digest), run the decks again at typ and cut them the same
way: test_decision_reduce_on_committed_typ_deck_gives_the_record compares this cut with the record.
