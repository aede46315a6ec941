#!/bin/bash
# Gain at 1 nA and 10 nA over 40 mismatch samples (seeds 1001 to 1040, the kit's mismatch models), with the
# mean, the sigma over the mean and the least and greatest sample. Usage: mismatch.sh STACK CORNER VDD TEMP
set -euo pipefail
cd "$(dirname "$0")"
stack=$1 corner=$2 vdd=$3 temp=$4
cells=../../cells
folder=$(mktemp -d)
cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$folder"
cat "$cells/dap_mirror_p1.spice" "$cells/dap_mirror_p3.spice" "$cells/dap_load.spice" "$stack" > "$folder/cells.sp"
for seed in $(seq 1001 1040); do
cat > "$folder/sample.sp" <<EOD
regulated mirror 2, one mismatch sample
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_${corner}_mismatch
.temp $temp
.options seed=$seed
.include cells.sp
VDD VDD 0 $vdd
Xamp VDD 0 IN OUT amp
Vsense OUT A 0
Xload A 0 dap_load
Idet IN 0 1e-9
.control
op
let gain = i(Vsense) / 1e-9
set first = "\$&gain"
alter Idet dc = 1e-8
op
let gain = i(Vsense) / 1e-8
echo "sample $seed \$first \$&gain"
.endc
.end
EOD
(cd "$folder" && ngspice -b sample.sp 2>&1 | grep "^sample")
done > "$folder/samples.txt"
python3 - "$folder/samples.txt" "$corner $vdd V $temp C" <<'EOD'
import statistics, sys
rows = [line.split()[2:] for line in open(sys.argv[1])]
if len(rows) != 40:
    sys.exit(f"{len(rows)} of 40 samples ran")
for index, label in enumerate(("1 nA", "10 nA")):
    values = [float(row[index]) for row in rows]
    mean = statistics.mean(values)
    print(f"{sys.argv[2]}, {label}: mean {mean:.2f}, sigma/mean {statistics.stdev(values) / mean:.2%}, "
          f"{min(values):.2f} to {max(values):.2f}")
EOD
rm -rf "$folder"
