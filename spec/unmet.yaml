# The project's one list of figures not yet met (ixla/check/unmet.py).  Strict both ways: every
# FAIL that `ixla check` finds is listed here, and every entry here still fails; CI prints the
# list on every run and `make release` refuses while it holds an entry.  Entry keys:
#   {block, row, corner, view, value, limit, why, plan}
unmet: []
