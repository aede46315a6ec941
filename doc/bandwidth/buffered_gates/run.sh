#!/bin/sh
# Regenerates every figure of results.md from the landed build/netlist cells
set -e
export PDK=ihp-sg13g2 PDK_ROOT=/opt/pdk
cd "$(dirname "$0")"
rm -f results.json results_mc.json

# TABLE SIZING
(cd /work/main && PYTHONPATH=. python3 doc/bandwidth/buffered_gates/size_followers.py) > sizing.txt

# SCHEMATIC BENCHES
python3 buffered.py landed bandwidth,noise tt,ss,ff
python3 buffered.py landed gain tt,ss,ff,hot,cold
python3 buffered.py a1,a1m,a2 gain,bandwidth,supply,noise,powerup,loop1,loopm2 tt,ss,ff
python3 buffered.py a1,a2 loop2 tt,ss,ff
python3 buffered.py a1,a1m,a2 gain,headroom hot,cold

# MISMATCH, 40 SEEDS
python3 buffered.py a1,a2,a1m gain10,threshold tt,ss,ff mc
python3 scan_sizes.py '{"base":{}, "p26":{"p1":[2,6]}, "p16":{"p1":[1,6]}, "n38":{"n2":[3,8]}, "n28":{"n2":[2,8]}, "p26n38":{"p1":[2,6],"n2":[3,8]}}' gain10 ff mc > scan.txt

python3 summarize.py > summary.txt
