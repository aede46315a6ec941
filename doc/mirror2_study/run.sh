#!/bin/bash
# Gain of the amplifier with a regulated mirror 2 at one corner, from 1 nA to 100 nA, and after power-up.
# Usage: run.sh STACK CORNER VDD TEMP, for example run.sh stack8.sp ff 0.95 85
set -euo pipefail
cd "$(dirname "$0")"
stack=$1 corner=$2 vdd=$3 temp=$4
cells=../../cells
folder=$(mktemp -d)
cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$folder"
cat "$cells/dap_mirror_p1.spice" "$cells/dap_mirror_p3.spice" "$cells/dap_load.spice" "$stack" > "$folder/cells.sp"
head="regulated mirror 2
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_$corner
.temp $temp
.include cells.sp"
cat > "$folder/dc.sp" <<EOD
$head
VDD VDD 0 $vdd
Xamp VDD 0 IN OUT amp
Vsense OUT A 0
Xload A 0 dap_load
Idet IN 0 10n
.control
foreach current 1e-9 3e-9 1e-8 3e-8 1e-7
alter Idet dc = \$current
op
let gain = i(Vsense) / \$current
echo "$corner $vdd V $temp C, \$current A: gain \$&gain, vcas \$&v(xamp.xx2.vcas), d4 \$&v(xamp.xx2.d4), n1 \$&v(xamp.n1)"
end
.endc
.end
EOD
cat > "$folder/powerup.sp" <<EOD
$head
VDD VDD 0 pwl(0 0 10u $vdd)
Xamp VDD 0 IN OUT amp
Vsense OUT A 0
Xload A 0 dap_load
Idet IN 0 1e-9
Cdet IN 0 2.667e-13
.control
option noinit
foreach current 1e-9 1e-8
alter Idet dc = \$current
tran 0.1u 500u 0 1u
let last = length(i(Vsense)) - 1
let gain = i(Vsense)[last] / \$current
let reached = time[last]
echo "$corner $vdd V $temp C, \$current A after power-up: gain \$&gain at \$&reached s"
end
.endc
.end
EOD
cd "$folder"
ngspice -b dc.sp 2>&1 | grep " A: gain"
ngspice -b powerup.sp 2>&1 | grep "after power-up"
rm -rf "$folder"
