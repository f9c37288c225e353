#!/usr/bin/env bash
set -euo pipefail

apt_packages="g++ cmake make ccache libboost-dev liblemon-dev rsync"
python=${PYTHON_EXE:-python3}
installed=()

log=$(mktemp)
trap 'rm -f "$log"' EXIT

fail() {
  echo "install.sh: $1" >&2
  if [ -s "$log" ]; then tail -n 40 "$log" >&2; fi
  exit 1
}

# APT PACKAGES
missing=()
for p in $apt_packages; do
  dpkg -s "$p" 2>/dev/null | grep -q '^Status: install ok installed' || missing+=("$p")
done
command -v iverilog >/dev/null || missing+=(iverilog)

if [ ${#missing[@]} -gt 0 ]; then
  command -v apt-get >/dev/null || fail "apt-get not found; missing: ${missing[*]}"
  as_root=(env)
  if [ "$(id -u)" -ne 0 ]; then
    command -v sudo >/dev/null || fail "not root and no sudo; missing: ${missing[*]}"
    as_root=(sudo env)
  fi
  apt_install=("${as_root[@]}" DEBIAN_FRONTEND=noninteractive
               apt-get install -y --no-install-recommends "${missing[@]}")

  # retry once after apt-get update, because a fresh image has no package index
  if ! "${apt_install[@]}" >>"$log" 2>&1; then
    "${as_root[@]}" apt-get update >>"$log" 2>&1 || fail "apt-get update failed"
    "${apt_install[@]}" >>"$log" 2>&1 || fail "apt-get install failed: ${missing[*]}"
  fi
  installed+=("${missing[@]}")
fi

# PYTHON MODULES
command -v "$python" >/dev/null || fail "Python interpreter not found: $python"

pip_install() {
  local module=$1 package=$2
  "$python" -c "import $module" 2>/dev/null && return 0
  "$python" -m pip install --no-input --no-cache-dir "$package" >>"$log" 2>&1 \
    || fail "pip install $package failed ($python)"
  "$python" -c "import $module" 2>/dev/null \
    || fail "import $module fails after pip install $package ($python)"
  installed+=("$package")
}

pip_install klayout.db klayout
pip_install pytest pytest

if [ ${#installed[@]} -gt 0 ]; then
  echo "install.sh: installed ${installed[*]}"
else
  echo "install.sh: nothing missing"
fi
