"""DELIBERATE TEST BUG: this package holds the planted faults, and nothing else.

Every module here damages a copy of a cell (its GDS, CDL or netlist, or a generator's source
patched in a scratch folder) in the calling test's own folder, so that a test can show that the
check named for that fault fails on the copy and passes on the clean cell.  The product under
ixla/ carries no fault switch; docs/faults.md lists every fault, the check that must catch it
and the test that shows it.
"""
