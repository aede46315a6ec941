#!/bin/bash
# Runs one study variant on a copy of the tree at the given commit, and leaves the figures in OUT.
set -euo pipefail
commit=$1 variant=$2 out=$3
tree=$(mktemp -d)
git archive "$commit" | tar -x -C "$tree"
python3 doc/ldo_study/variant.py "$variant" "$tree"
(cd "$tree" && signoff sim signoff/ldo.toml psrr load_step quiescent loop loop_biased dc dropout --schematic -j 3 \
    --out "$out")
rm -rf "$tree"
