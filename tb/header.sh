#!/bin/sh
set -eu

if [ $# -lt 6 ] || [ $# -gt 7 ]; then
    echo "usage: tb/header.sh PROCESS RES CAP TEMP VDD VREF [SEED]" >&2
    exit 2
fi
process=$1
res=$2
cap=$3
temp=$4
vdd=$5
vref=$6
seed=${7:-}

fail() {
    echo "header: $*" >&2
    exit 1
}

pdk_root=${PDK_ROOT:-/opt/pdk}
models=$pdk_root/ihp-sg13g2/libs.tech/ngspice/models

# CORNER
case $process in tt|ss|ff|sf|fs) ;; *) fail "process $process is not tt, ss, ff, sf or fs" ;; esac
case $res in typ|bcs|wcs) ;; *) fail "resistor corner $res is not typ, bcs or wcs" ;; esac
case $cap in typ|bcs|wcs) ;; *) fail "capacitor corner $cap is not typ, bcs or wcs" ;; esac
printf '%s %s %s\n' "$temp" "$vdd" "$vref" | awk '{
    for (i = 1; i <= 3; i++)
        if ($i !~ /^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$/) exit 1
}' || fail "temperature, VDD and VREF must be numbers: $temp $vdd $vref"
for file in cornerMOSlv.lib cornerRES.lib cornerCAP.lib; do
    [ -f "$models/$file" ] || fail "kit file $models/$file missing"
done

# MISMATCH
# The kit's mismatch sections draw every device afresh from the seed.
suffix=
if [ -n "$seed" ]; then
    case $seed in *[!0-9]*) fail "seed $seed is not a whole number" ;; esac
    suffix=_mismatch
fi
for section in "mos_$process$suffix:cornerMOSlv.lib" "res_$res$suffix:cornerRES.lib" "cap_$cap$suffix:cornerCAP.lib"; do
    name=${section%%:*}
    file=${section#*:}
    grep -qi "^\.lib $name\$" "$models/$file" || fail "no section $name in $file"
    echo ".lib $models/$file $name"
done
[ -z "$seed" ] || echo ".option seed=$seed"
echo ".temp $temp"
echo ".param vdd=$vdd vref=$vref"
