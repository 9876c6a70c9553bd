#!/bin/sh
# Drain current of the weak halves at sf and fs, cold and hot, as used to pick the
# temperature of those two crossings. Prints one line a process and temperature.
set -eu
models=$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice
folder=$(mktemp -d)
trap 'rm -rf "$folder"' EXIT
printf 'set num_threads=1\nosdi %s/osdi/psp103.osdi\n' "$models" > "$folder/.spiceinit"

for process in sf fs; do
    for temp in -40 85; do
        cat > "$folder/drive.sp" <<DECK
drive at $process, $temp C
.lib $models/models/cornerMOShv.lib mos_$process
.temp $temp

* DOWN-SHIFTER PULL-UP: 1.08 V OF GATE DRIVE, DRAIN AT HALF DVDD
vdvdd dvdd 0 1.08
vshifted shifted 0 0.54
xshift_p shifted 0 dvdd dvdd sg13_hv_pmos w=1u l=0.4u

* NMOS HALF OF A SWITCH AT MID-RAIL, GATE AT 3.0 V
vgate gate 0 3.0
vsource source 0 1.5
vdrain drain 0 1.55
xmid_n drain gate source 0 sg13_hv_nmos w=1u l=0.45u

* NMOS SWITCH TO GROUND, GATE AT 3.0 V
vplate plate 0 0.05
xground_n plate gate 0 0 sg13_hv_nmos w=1u l=0.45u

.control
op
let pullup_ua = 1e6*abs(i(vshifted))
let mid_ua = 1e6*abs(i(vdrain))
let ground_ua = 1e6*abs(i(vplate))
echo "$process $temp C: down-shifter pull-up $&pullup_ua uA, mid-rail NMOS $&mid_ua uA, grounding NMOS $&ground_ua uA"
.endc
.end
DECK
        (cd "$folder" && ngspice -b drive.sp 2>&1) | grep "^$process " || { echo "drive_check: ngspice failed at $process $temp C" >&2; exit 1; }
    done
done
