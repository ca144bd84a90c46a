#!/usr/bin/env bash
# What `make` and `make test` use, one line each: found (where, which version), installed now
# (apt-get for a Debian package, pip for a Python one), or missing (what to do; exit 2 at the end).
# .ci/run runs it before the tests; `make needs` runs it by hand.  Prints the PYTHON_EXE to use on
# its last line when it had to make one (.venv-kit), so that a caller can export it.
set -uo pipefail
cd "$(dirname "$0")/.."
bad=0
apt_updated=""
line() { printf '  %-11s %s\n' "$1" "$2"; }
missing() { line "$1" "MISSING: $2"; bad=1; }

apt_install() {                       # apt_install PKG...: as root, one apt-get update first
  [ "$(id -u)" = 0 ] && command -v apt-get >/dev/null || return 1
  if [ -z "$apt_updated" ]; then apt-get update -qq >/dev/null 2>&1 || return 1; apt_updated=1; fi
  DEBIAN_FRONTEND=noninteractive apt-get install -y -qq "$@" >/dev/null 2>&1
}

# tool NAME DEBIAN_PACKAGE|- MIN_VERSION|- VERSION_COMMAND...
tool() {
  local name=$1 deb=$2 min=$3; shift 3
  local how="found"
  if ! command -v "$name" >/dev/null; then
    if [ "$deb" != - ] && apt_install "$deb" && command -v "$name" >/dev/null; then
      how="installed now (apt-get install $deb)"
    else
      missing "$name" "not on PATH$([ "$deb" != - ] && echo ", and apt-get install $deb did not give it" \
                                       || echo "; no Debian package: install it from its project")"
      return
    fi
  fi
  local first v
  first=$("$@" 2>&1 | grep -m1 '[0-9A-Za-z]' | sed 's/^[* ]*//' | cut -c1-40)
  v=$(echo "$first" | grep -oE '[0-9]+(\.[0-9]+)*' | head -n1)
  if [ "$min" != - ] && [ "$(printf '%s\n%s\n' "$min" "${v:-0}" | sort -V | head -n1)" != "$min" ]; then
    missing "$name" "$(command -v "$name") says '$first': Ixla needs $min or newer"
    return
  fi
  line "$name" "$how: $(command -v "$name") ($first)"
}

# py_venv EXE: a Python that runs and can make a venv
py_venv() {
  "$1" -c 'import venv, ensurepip' >/dev/null 2>&1
}
# first_py NAME...: the first python of these names on PATH that runs and can make a venv (every
# match on PATH is tried: a version manager's shim that cannot run here is passed over)
first_py() {
  local n p
  for n in "$@"; do
    for p in $(type -aP "$n"); do py_venv "$p" && { echo "$p"; return 0; }; done
  done
  return 1
}

echo "What Ixla uses (mk/needs.sh):"
tool ngspice ngspice 45 ngspice -v
tool openvaf - - openvaf --version
tool xschem xschem - xschem -v
tool klayout klayout - klayout -v
tool openroad - - openroad -version

# the kit
if [ -n "${PDK_ROOT:-}" ] && [ -f "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" ]; then
  line "kit" "found: $PDK_ROOT/ihp-sg13g2"
else
  missing "kit" "PDK_ROOT=${PDK_ROOT:-unset} holds no ihp-sg13g2 (libs.tech/ngspice/.spiceinit)"
fi

# Python for the project's .venv (the Makefile's PYTHON: python3.11, else python3)
PY=$(first_py python3.11 python3 || true)
if [ -n "$PY" ]; then
  line "python" "found: $PY ($("$PY" -c 'import sys; print(sys.version.split()[0])'))"
elif apt_install python3 python3-venv && PY=$(first_py python3); then
  line "python" "installed now (apt-get install python3 python3-venv): $PY"
else
  missing "python" "no python3.11 or python3 that can make a venv"
fi

# Python for klayout-pex (its own venv, mk/pex.mk): python3.13 or python3.12 by name on PATH
KP=$(first_py python3.13 python3.12 || true)
if [ -n "$KP" ]; then
  line "kpex python" "found: $KP ($("$KP" -c 'import sys; print(sys.version.split()[0])'))"
elif apt_install python3.13 python3.13-venv && KP=$(first_py python3.13); then
  line "kpex python" "installed now (apt-get install python3.13 python3.13-venv): $KP"
else
  missing "kpex python" "no python3.13 or python3.12 on PATH that can make a venv"
fi

# the Python that runs the kit's run_drc.py / run_lvs.py: $PYTHON_EXE, else .venv-kit (pip)
kit_ok() { "$1" -c 'import klayout, pandas, yaml, docopt' >/dev/null 2>&1; }
made=""
if [ -n "${PYTHON_EXE:-}" ] && kit_ok "$PYTHON_EXE"; then
  line "PYTHON_EXE" "found: $PYTHON_EXE (klayout, pandas, PyYAML, docopt)"
elif [ -x .venv-kit/bin/python ] && kit_ok .venv-kit/bin/python; then
  made=$PWD/.venv-kit/bin/python
  line "PYTHON_EXE" "${PYTHON_EXE:-unset} cannot run the kit's decks; using $made"
elif [ -n "$PY" ] && "$PY" -m venv .venv-kit >/dev/null 2>&1 && \
     .venv-kit/bin/pip install -q klayout==0.30.12 pandas pyyaml docopt >/dev/null 2>&1 && kit_ok .venv-kit/bin/python; then
  made=$PWD/.venv-kit/bin/python
  line "PYTHON_EXE" "${PYTHON_EXE:-unset} cannot run the kit's decks; installed now: $made (pip: klayout pandas pyyaml docopt)"
else
  missing "PYTHON_EXE" "${PYTHON_EXE:-unset}: no Python with klayout, pandas, PyYAML and docopt, and pip could not make .venv-kit"
fi

if [ "$bad" != 0 ]; then
  echo "mk/needs.sh: something Ixla uses is missing (above); nothing was run"
  exit 2
fi
[ -n "$made" ] && echo "PYTHON_EXE=$made"
exit 0
