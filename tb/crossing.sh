#!/bin/sh
set -eu

usage() {
    echo "usage: tb/crossing.sh names | run NAME BENCH | measure NAME BENCH" >&2
    exit 2
}

fail() {
    echo "crossing: $*" >&2
    exit 1
}

root=$(cd "$(dirname "$0")/.." && pwd)
bohtap=${BOHTAP:-$root/target/release/bohtap}
list=${CROSSINGS_LIST:-$root/tb/crossings.txt}
limits=${CROSSINGS_LIMITS:-$root/signoff/dac8.limits.toml}
pdk_root=${PDK_ROOT:-/opt/pdk}
kit=$pdk_root/ihp-sg13g2/libs.tech/ngspice
netlist=$root/build/cells/dac8.spice

# LIST
# Every line is checked before any is used, so a garbled list gives no runs at all.
crossings() {
    [ -f "$list" ] || fail "no crossing list at $list"
    awk '
    function bad(message) {
        print FILENAME ":" FNR ": " message | "cat 1>&2"
        failed = 1
        exit 1
    }
    function numeric(text) {
        return text ~ /^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$/
    }
    /^[ \t]*(#|$)/ { next }
    {
        if (NF != 6) bad("expected name process res cap temp vdd: " $0)
        if ($1 !~ /^[a-z0-9_]+$/) bad("name " $1 " is not lower case letters, digits and _")
        if ($2 !~ /^(tt|ss|ff|sf|fs)$/) bad("process " $2 " is not tt, ss, ff, sf or fs")
        if ($3 !~ /^(typ|bcs|wcs)$/) bad("res " $3 " is not typ, bcs or wcs")
        if ($4 != $3) bad("res " $3 " and cap " $4 " must be the same corner")
        if (!numeric($5) || !numeric($6)) bad("temperature and VDD must be numbers: " $5 " " $6)
        if ($1 in seen) bad("crossing " $1 " is listed twice")
        point = $2 " " $3 " " $4 " " ($5 + 0) " " ($6 + 0)
        if (point in named) bad($1 " repeats the crossing " named[point])
        seen[$1] = 1
        named[point] = $1
        count++
        print $1, $2, $3, $4, $5, $6
    }
    END {
        if (failed) exit 1
        if (count == 0) {
            print FILENAME ": no crossings" | "cat 1>&2"
            exit 1
        }
    }' "$list"
}

crossing() {
    all=$(crossings) || exit 1
    line=$(printf '%s\n' "$all" | awk -v name="$1" '$1 == name')
    [ -n "$line" ] || fail "no crossing $1 in $list"
    printf '%s\n' "$line"
}

bench_of() {
    case $1 in static|settle) ;; *) fail "bench $1 is not static or settle" ;; esac
}

# CORNERS
# Every corner of the specification holds VREF at one value, which the crossings take too.
# A crossing must lie within the temperatures and supplies that the corners span.
conditions() {
    [ -x "$bohtap" ] || fail "no bohtap binary at $bohtap"
    corners=$("$bohtap" corners "$limits") || fail "bohtap corners $limits failed"
    printf '%s\n' "$corners" | awk -v name="$1" -v temp="$2" -v vdd="$3" '
    NR == 1 {
        vref = $7
        cold = hot = $4
        low = high = $3
    }
    {
        if ($7 != vref) shared = 1
        if ($4 < cold) cold = $4
        if ($4 > hot) hot = $4
        if ($3 < low) low = $3
        if ($3 > high) high = $3
    }
    END {
        if (NR == 0) { print "no corners" | "cat 1>&2"; exit 1 }
        if (shared) { print "the corners do not share one VREF" | "cat 1>&2"; exit 1 }
        if (temp < cold || temp > hot || vdd < low || vdd > high) {
            print name " at " temp " C and " vdd " V lies outside the corners" | "cat 1>&2"
            exit 1
        }
        print vref
    }' || fail "the corners of $limits refuse $1"
}

run() {
    name=$1
    bench=$2
    bench_of "$bench"
    line=$(crossing "$name") || exit 1
    set -- $line
    process=$2
    res=$3
    cap=$4
    temp=$5
    vdd=$6
    vref=$(conditions "$name" "$temp" "$vdd") || exit 1
    dir=$root/build/crossings/$name/$bench
    deck=$root/tb/$bench.sp

    # TOOLS AND INPUTS
    command -v ngspice > /dev/null || fail "ngspice not found"
    [ -f "$kit/.spiceinit" ] || fail "kit file $kit/.spiceinit missing"
    [ -f "$deck" ] || fail "no deck $deck"
    [ -f "$netlist" ] || fail "no $netlist, run make netlist first"
    simulator=$(ngspice -v 2>&1 | sed -n 's/.*\(ngspice-[0-9][0-9.]*\).*/\1/p' | head -n 1)
    [ -n "$simulator" ] || fail "cannot read the ngspice version"
    checksum=$(sha256sum "$netlist" | awk '{ print $1 }')

    # RUN FOLDER
    rm -rf "$dir"
    mkdir -p "$dir"
    header=$(sh "$root/tb/header.sh" "$process" "$res" "$cap" "$temp" "$vdd" "$vref") || fail "tb/header.sh refused $name"
    {
        cat "$kit/.spiceinit"
        echo
        echo "set num_threads=1"
    } > "$dir/.spiceinit"
    {
        head -n 1 "$deck"
        printf '%s\n' "$header"
        echo ".include $netlist"
        tail -n +2 "$deck"
    } > "$dir/$bench.sp"

    # SIMULATION
    started=$(date +%s)
    if ! (cd "$dir" && PDK=ihp-sg13g2 PDK_ROOT=$pdk_root OMP_NUM_THREADS=1 ngspice -b "$bench.sp" > ngspice.log 2>&1); then
        fail "ngspice failed at $name, see $dir/ngspice.log"
    fi
    finished=$(date +%s)
    # At 125 C an operating point can pass through singular-matrix warnings and failed gmin stepping
    # before source stepping converges, so only the messages of an analysis that gave up fail the run.
    if grep -q -i -E 'error|abort|timestep too small|iteration limit' "$dir/ngspice.log"; then
        fail "ngspice reported an error at $name, see $dir/ngspice.log"
    fi
    case $bench in
        static) output=static.dat ;;
        settle) output=settle.txt ;;
    esac
    [ -s "$dir/$output" ] || fail "ngspice wrote no $output at $name, see $dir/ngspice.log"

    # The record is moved into place last, so that a stopped run leaves none and is made again.
    cat > "$dir/run.tmp" << EOF
process = $process
res = $res
cap = $cap
temp = $temp
vdd = $vdd
vref = $vref
simulator = $simulator
netlist = $checksum
started = $started
finished = $finished
EOF
    mv "$dir/run.tmp" "$dir/run.txt"
}

measure() {
    name=$1
    bench=$2
    bench_of "$bench"
    dir=$root/build/crossings/$name/$bench
    [ -x "$bohtap" ] || fail "no bohtap binary at $bohtap"
    [ -f "$dir/run.txt" ] || fail "no finished $bench run at $name in $dir"
    rm -f "$dir/figures.txt"
    case $bench in
        static) "$bohtap" measure static "$dir/static.dat" > "$dir/measure.tmp" || fail "bohtap measure static failed at $name" ;;
        settle) "$bohtap" measure settle "$dir" > "$dir/measure.tmp" || fail "bohtap measure settle failed at $name" ;;
    esac
    cat "$dir/run.txt" "$dir/measure.tmp" > "$dir/figures.tmp"
    rm -f "$dir/measure.tmp"
    mv "$dir/figures.tmp" "$dir/figures.txt"
}

[ $# -ge 1 ] || usage
command=$1
shift
case $command in
    names)
        [ $# -eq 0 ] || usage
        all=$(crossings) || exit 1
        printf '%s\n' "$all" | awk '{ printf "%s ", $1 } END { print "" }'
        ;;
    run)
        [ $# -eq 2 ] || usage
        run "$1" "$2"
        ;;
    measure)
        [ $# -eq 2 ] || usage
        measure "$1" "$2"
        ;;
    *) usage ;;
esac
