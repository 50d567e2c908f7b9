#!/usr/bin/env bash
# ==============================================================================
# install_deps.sh   packages the build and tests need
# ==============================================================================
set -euo pipefail

packages=(cmake g++ make pkg-config libtomlplusplus-dev libgtest-dev python3-venv)
missing=()
for p in "${packages[@]}"; do
  dpkg-query -W -f='${Status}' "$p" 2>/dev/null | grep -q "install ok installed" || missing+=("$p")
done
if [ ${#missing[@]} -gt 0 ]; then
  echo "installing ${missing[*]}"
  apt-get update -qq
  DEBIAN_FRONTEND=noninteractive apt-get install -y -qq "${missing[@]}"
fi

# z3 headers and library come from the pinned wheel, and the Liberty reader
# of the Verilog writer from liberty-parser, in a venv of the build
venv=build/venv
if [ ! -x "$venv/bin/python" ]; then
  python3 -m venv "$venv"
fi
"$venv/bin/pip" install -q --no-cache-dir --disable-pip-version-check \
  z3-solver==4.13.3.0 \
  liberty-parser==0.0.29 lark==1.3.1 sympy==1.14.0 mpmath==1.3.0 numpy==2.4.6
