#!/usr/bin/env bash
# Install and check the tools that DIBOR needs
set -euo pipefail

# Install the packages that the build needs
missing=()
command -v tclsh >/dev/null || missing+=(tcl)
command -v iverilog >/dev/null || missing+=(iverilog)
if [ ${#missing[@]} -gt 0 ]; then
  echo "setup: installing ${missing[*]}"
  apt-get update -qq
  apt-get install -y -qq "${missing[@]}"
fi

# Fail on tools that no package here provides
for tool in ngspice signoff tclsh iverilog magic netgen klayout; do
  command -v "$tool" >/dev/null || { echo "setup: $tool is missing"; exit 1; }
done
if [ -z "${PDK_ROOT:-}" ] || [ ! -d "$PDK_ROOT/ihp-sg13g2" ]; then
  echo "setup: the IHP SG13G2 kit is missing under PDK_ROOT"
  exit 1
fi
ivlng=$(dirname "$(dirname "$(command -v ngspice)")")/lib/ngspice/ivlng.so
if [ ! -f "$ivlng" ]; then
  echo "setup: ngspice has no Icarus co-simulation library ($ivlng)"
  exit 1
fi
# Check the Python with KLayout's module, for the rule script
python="${PYTHON_EXE:-python3}"
if ! "$python" -c "import klayout.db" 2>/dev/null; then
  echo "setup: $python has no klayout module; set PYTHON_EXE to one that has"
  exit 1
fi
echo "setup: ngspice, signoff, tclsh, iverilog, Magic, Netgen, KLayout, the kit and KLayout's Python module are present"
