#!/bin/bash
# ----------------------------------------------------------------------------
# run.sh: runs the review studies at their corners
# ----------------------------------------------------------------------------
# usage: docs/studies/run.sh s1|s2|s3|s4 [corner ...]
# Each run goes to build/studies/CASE/CORNER/ with its own .spiceinit;
# the deck's two corner lines (.lib section, .temp) are swapped by sed.
# Passives stay nominal: these decks hold only ideal R and C.

set -eu
here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../.." && pwd)
: "${PDK_ROOT:?PDK_ROOT is not set}"

case_=${1:?usage: run.sh s1|s2|s3|s4 [corner ...]}
shift
deck=$(ls "$here/${case_}"_*.sp)

# corner table: name process temperature
declare -A proc=([tt]=tt [tt_cold]=tt [tt_hot]=tt [ss_cold]=ss [ss_hot]=ss
                 [ff_cold]=ff [ff_hot]=ff)
declare -A temp=([tt]=27 [tt_cold]=-40 [tt_hot]=85 [ss_cold]=-40 [ss_hot]=85
                 [ff_cold]=-40 [ff_hot]=85)

# default corners per case
if [ $# -eq 0 ]; then
    case $case_ in
        s1) set -- tt ss_cold ;;
        s4) set -- tt ;;
        *)  set -- tt tt_cold tt_hot ss_cold ss_hot ff_cold ff_hot ;;
    esac
fi

mkdir -p "$root/build/studies/$case_"
sum=$root/build/studies/$case_/summary.txt
: > "$sum"

for c in "$@"; do
    dir=$root/build/studies/$case_/$c
    mkdir -p "$dir"
    printf 'set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n' \
        > "$dir/.spiceinit"
    # corner lines, extracted netlists
    sed -e "s#^\(\.lib .*sky130\.lib\.spice\) tt\$#\1 ${proc[$c]}#" \
        -e "s#^\.temp 27\$#.temp ${temp[$c]}#" \
        -e "s#\.\./\.\./build/extracted/#$root/build/extracted/#" \
        "$deck" > "$dir/$(basename "$deck")"
    ( cd "$dir" && SPICE_USERINIT_DIR=$dir \
        ngspice -b "$(basename "$deck")" > run.log 2>&1 ) \
        || { echo "$case_ $c: ngspice failed, see $dir/run.log"; exit 1; }
    if grep -qE '^Error|^ERROR|not available' "$dir/run.log"; then
        echo "$case_ $c: errors in $dir/run.log"; exit 1
    fi
    # figures: name = value
    grep -E '^[a-z_0-9]+ = [-+0-9.e]+$|^(Total analysis|Total elapsed|Transient (analysis|load|factor|solve)) time|^Circuit (Equations|total non-zeroes)|^Transient (iterations|timepoints) =' \
        "$dir/run.log" | sed -e "s/^/$c  /" -e 's/ *$//' \
        | tee -a "$sum"
done
