#!/bin/sh
# ----------------------------------------------------------------
# rc_study.sh: the channel's wire-resistance study, one group at a time
# ----------------------------------------------------------------
#
# Usage, from the project's root, after make layout:
#   sh blocks/csa_channel/rc_study.sh extract STAGE
#   sh blocks/csa_channel/rc_study.sh run STAGE JOBS GROUP:BENCH:CORNER:TEMP:VDD ...
#
# extract writes build/rc/STAGE/GROUP.spice for each group below, with the
# full network (simplify off, threshold 0) on the group's nets and one node on
# every other net. run simulates each job with signoff sim on that netlist,
# JOBS at a time, one core a job, into build/rc/STAGE/runs/; a job whose output
# exists already is left out, so a stopped run can be taken up again. The transients
# use ngspice's KLU solver, and the noise bench switches back to the default
# solver before .op and .noise, which ngspice refuses with KLU.
#
# Groups: full (every net), nosupply (AVDD and AVSS left out), avdd and avss
# (that net alone), signal (IN OUT PRE D1 PL PRST PHDR) and bias (every net but
# the supplies and the signal nets: the bias lines and the strips' joints).

set -e
root=$(pwd)
magicrc=build/tech/sky130A.magicrc
signals="IN OUT PRE D1 PL PRST PHDR"

extract_one() {
    stage=$1 group=$2
    shift 2
    env EXTRACT_PARASITICS=rc EXTRACT_THRESHOLD=0 \
        EXTRACT_FOLDER=build/rc/$stage/ext_$group \
        EXTRACT_NETLIST=build/rc/$stage/$group.spice "$@" \
        magic -dnull -noconsole -rcfile $magicrc \
        blocks/csa_channel/extract_rc.tcl > build/rc/$stage/$group.log 2>&1 || {
        echo "rc_study: extraction of $group failed, see build/rc/$stage/$group.log"
        return 1
    }
    echo "$group: $(grep -c '^R' build/rc/$stage/$group.spice) resistors"
}

decks() {
    folder=build/rc/decks
    mkdir -p $folder
    for bench in pulse reset; do
        sed 's/^tran /option klu\ntran /' benches/csa_channel/$bench.sp > $folder/$bench.sp
    done
    sed -e 's/^tran /option klu\ntran /' -e 's/^alter vbase/option sparse\nalter vbase/' \
        benches/csa_channel/noise.sp > $folder/noise.sp
    for bench in pulse reset noise; do
        grep -q '^option klu' $folder/$bench.sp || { echo "rc_study: no tran line in $bench.sp"; return 1; }
    done
    grep -q '^option sparse' $folder/noise.sp || { echo "rc_study: no alter line in noise.sp"; return 1; }
}

config() {
    stage=$1 group=$2
    mkdir -p build/rc/$stage/cfg
    cat > build/rc/$stage/cfg/$group.toml <<EOF
# written by blocks/csa_channel/rc_study.sh
include = "signoff/csa_channel.limits.toml"
name = "rc_${stage}_$group"

[[cell]]
name      = "csa_channel"
layout    = "build/gds/csa_channel.gds"
schematic = "build/netlist/csa_channel.spice"
ports     = "IN OUT PRST PHDR IBIAS AVDD AVSS"
extracted = "build/rc/$stage/$group.spice"

[[bench]]
name = "pulse"
deck = "build/rc/decks/pulse.sp"

[[bench]]
name = "noise"
deck = "build/rc/decks/noise.sp"

[[bench]]
name = "reset"
deck = "build/rc/decks/reset.sp"

[[bench]]
name = "supply"
deck = "benches/csa_channel/supply.sp"

[[bench]]
name = "linearity"
deck = "benches/csa_channel/linearity.sp"
EOF
}

case $1 in
extract)
    stage=$2
    mkdir -p build/rc/$stage
    # PL carries no label, so its name is read from the capacitance-only netlist.
    env EXTRACT_PARASITICS=c EXTRACT_FOLDER=build/rc/$stage/ext_c \
        EXTRACT_NETLIST=build/rc/$stage/c.spice \
        magic -dnull -noconsole -rcfile $magicrc \
        blocks/csa_channel/extract_rc.tcl > build/rc/$stage/c.log 2>&1
    pl=$(awk '$3 == "VBLF" && $4 == "AVDD" && $2 != "AVDD" {print $2}' build/rc/$stage/c.spice | sort -u)
    [ "$(echo "$pl" | wc -w)" = 1 ] || { echo "rc_study: PL is not one net: '$pl'"; exit 1; }
    kept=$(echo "$signals" | sed "s/PL/$pl/")
    extract_one $stage full EXTRACT_IGNORED="" &
    extract_one $stage nosupply EXTRACT_IGNORED="AVDD AVSS" &
    extract_one $stage avdd EXTRACT_IGNORED="" EXTRACT_KEPT="AVDD" &
    extract_one $stage avss EXTRACT_IGNORED="" EXTRACT_KEPT="AVSS" &
    extract_one $stage signal EXTRACT_IGNORED="" EXTRACT_KEPT="$kept" &
    extract_one $stage bias EXTRACT_IGNORED="AVDD AVSS $kept" &
    wait
    for group in c full nosupply avdd avss signal bias; do
        [ -s build/rc/$stage/$group.spice ] || { echo "rc_study: no netlist for $group"; exit 1; }
        config $stage $group
    done
    decks
    ;;
run)
    stage=$2 jobs=$3
    shift 3
    decks
    for job in "$@"; do echo "$job"; done | xargs -P "$jobs" -I JOB sh -c '
        IFS=: read group bench corner temp vdd <<EOF
JOB
EOF
        out=build/rc/'"$stage"'/runs/$group/${bench}_${corner}_${temp}_${vdd}
        [ -e $out.txt ] && exit 0
        mkdir -p $out
        start=$(date +%s)
        signoff sim -j 1 build/rc/'"$stage"'/cfg/$group.toml $bench --corner $corner \
            --at temp=$temp --at vdd=$vdd --out $out > $out.txt 2>&1 || true
        echo "$group $bench $corner $temp $vdd $(( $(date +%s) - start )) s" >> build/rc/'"$stage"'/runs/times.txt
    '
    ;;
*)
    echo "usage: rc_study.sh extract STAGE | run STAGE JOBS GROUP:BENCH:CORNER:TEMP:VDD ..."
    exit 2
    ;;
esac
