#!/bin/bash
# make's SHELL (Makefile): runs one recipe line and appends its target's wall and CPU time to
# $IXLA_MAKE_TIMES, one line "make-pid target start end cpu-s exit", for the stage table that
# `make` prints at its end (python -m ixla.make_times).  make calls it as `timed.sh TARGET -c
# LINE`; for $(shell ...) (no target) it is plain bash.
[ "$1" = "-c" ] && exec /bin/bash "$@"
target=$1; shift
start=$(date +%s.%N)
/bin/bash "$@"; rc=$?
end=$(date +%s.%N)
# the waited-for children's user and system time: cutime and cstime of this shell (read here,
# not in a subshell, which would count its own children only)
read -r -a st < /proc/$$/stat
cpu=$(awk -v u="${st[15]}" -v s="${st[16]}" -v hz="$(getconf CLK_TCK)" 'BEGIN { printf "%.2f", (u + s) / hz }')
if [ -n "$IXLA_MAKE_TIMES" ]; then
  mkdir -p "$(dirname "$IXLA_MAKE_TIMES")"
  echo "$PPID $target $start $end $cpu $rc" >> "$IXLA_MAKE_TIMES"
fi
exit $rc
