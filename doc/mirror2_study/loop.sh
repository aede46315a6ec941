#!/bin/bash
# Loop gain of mirror 2's regulation, broken between the amplifier's output and the cascode gates by a Tian
# probe, at 1 nA, 10 nA and 100 nA. Usage: loop.sh STACK CORNER VDD TEMP
set -euo pipefail
cd "$(dirname "$0")"
stack=$1 corner=$2 vdd=$3 temp=$4
cells=../../cells
folder=$(mktemp -d)
cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$folder"
sed -e 's/^\(Xc[1-4] OUT\) vcas /\1 vg /' -e 's/^Xly y y VSS VSS lstack$/&\nVprobe vcas vg dc 0 ac 1\nIprobe 0 vcas dc 0 ac 0/' \
    "$stack" > "$folder/stack.sp"
cat "$cells/dap_mirror_p1.spice" "$cells/dap_mirror_p3.spice" "$cells/dap_load.spice" "$folder/stack.sp" \
    > "$folder/cells.sp"
for current in 1e-9 1e-8 1e-7; do
cat > "$folder/loop.sp" <<EOD
regulation loop
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_$corner
.temp $temp
.include cells.sp
VDD VDD 0 $vdd
Xamp VDD 0 IN OUT amp
Vsense OUT A 0
Xload A 0 dap_load
Idet IN 0 $current
Cdet IN 0 2.667e-13
.control
ac dec 50 1 1e9
alter v.xamp.xx2.vprobe acmag=0
alter i.xamp.xx2.iprobe acmag=1
ac dec 50 1 1e9
let a = ac1.v(xamp.xx2.vcas)
let b = ac1.i(v.xamp.xx2.vprobe)
let c = ac2.v(xamp.xx2.vcas)
let d = ac2.i(v.xamp.xx2.vprobe)
let q = 2 * (b * c - a * d) + a + d
let loop_gain = q / (1 - q)
let loop_mag = mag(loop_gain)
let loop_phase = 180 / pi * cph(loop_gain)
meas ac ugf when loop_mag=1 fall=1
meas ac phase_at_ugf find loop_phase at=ugf
let margin = 180 + phase_at_ugf
let dc_db = db(loop_mag[0])
echo "$corner $vdd V $temp C, $current A: loop gain \$&dc_db dB, unity at \$&ugf Hz, phase margin \$&margin deg"
.endc
.end
EOD
(cd "$folder" && ngspice -b loop.sp 2>&1 | grep "phase margin\|rror" || true)
done
rm -rf "$folder"
