#!/bin/bash
# Every figure of results.md from the landed build (build/sizing, build/tables, build/pelgrom, build/netlist)
set -euo pipefail
cd "$(dirname "$0")"
export PDK=ihp-sg13g2 PDK_ROOT=/opt/pdk
export PYTHONPATH="$(cd ../../.. && pwd):$(pwd)"

python3 predict.py
python3 simulate.py nominal landed moderate limit narrow
python3 simulate.py mismatch moderate limit narrow
python3 tables.py > figures/tables.md
