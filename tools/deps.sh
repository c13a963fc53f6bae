#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# deps.sh    installs the packages that the build and benches use
# ------------------------------------------------------------------------------
set -euo pipefail

packages=(make g++ libgtest-dev nlohmann-json3-dev libeigen3-dev python3-numpy)

# Debian packages, installed only where missing
missing=()
for package in "${packages[@]}"; do
  dpkg-query -W -f='${Status}' "$package" 2> /dev/null | grep -q "ok installed" \
    || missing+=("$package")
done
if [ ${#missing[@]} -gt 0 ]; then
  export DEBIAN_FRONTEND=noninteractive
  apt-get update -qq
  apt-get install -y -qq "${missing[@]}" > /dev/null
fi

# NumPy for the Python on PATH, which need not be Debian's
python3 -c 'import numpy' 2> /dev/null || python3 -m pip install --quiet numpy

# Tools that come with the machine rather than from a package
for tool in ngspice verilator iverilog magic openroad yosys signoff; do
  command -v "$tool" > /dev/null || { echo "deps: $tool is not installed" >&2; exit 1; }
done
