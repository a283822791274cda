#!/bin/bash
# ----------------------------------------------------------------------------
# run.sh: runs the review studies at their corners
# ----------------------------------------------------------------------------
# usage: doc/studies/run.sh s1..s4|b1..b10|l1..l7|e1 [corner ...]
# Each run goes to build/studies/CASE/CORNER/ with its own .spiceinit, or
# under RP_STUDY_OUT in place of build/studies.  Includes under $PDK_ROOT
# are given the PDK's path.  A deck that includes rp_lodrv_quarter.spice
# gets it in its run folder, made from cells/rp_lodrv.spice with the four
# final stages of the driver cut to a quarter of their fingers.
# The deck's .lib line becomes the corner's model section, with the
# resistor and capacitor corner of ss (high) and ff (low) swapped in as
# signoff does, and its .temp line the corner's temperature.  A line
# "settle: FILE OPTIONS" in the log has tools/settle.tcl read the waveform
# FILE, and its figures take that line's place.  RP_STUDY_OPTIONS, if set,
# is added as an .options line before .control, after the deck's own, for a
# second run of a deck at other simulator settings.
# Each tran must follow a "stop after N" line with no reset between them
# (reset drops it), so that every transient is bounded by a count of time
# points rather than by time.  A run that reaches its count, or whose
# transient stops short of its stop time in any other way, fails and gives
# no figures.

set -eu
here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../.." && pwd)
: "${PDK_ROOT:?PDK_ROOT is not set}"

case_=${1:?usage: run.sh s1..s4|b1..b10|l1..l7|e1 [corner ...]}
shift
deck=$(ls "$here/${case_}"_*.sp)

# corner table: name process temperature
declare -A proc=([tt]=tt [tt_cold]=tt [tt_hot]=tt [ss_cold]=ss [ss_hot]=ss
                 [ff_cold]=ff [ff_hot]=ff)
declare -A temp=([tt]=27 [tt_cold]=-40 [tt_hot]=85 [ss_cold]=-40 [ss_hot]=85
                 [ff_cold]=-40 [ff_hot]=85)
declare -A passive=([tt]=nom [tt_cold]=nom [tt_hot]=nom [ss_cold]=high
                    [ss_hot]=high [ff_cold]=low [ff_hot]=low)
lib=$PDK_ROOT/sky130A/libs.tech/combined

# default corners per case
if [ $# -eq 0 ]; then
    case $case_ in
        s1) set -- tt ss_cold ;;
        s4) set -- tt ;;
        b3) set -- ss_cold tt ff_hot ;;
        *)  set -- tt tt_cold tt_hot ss_cold ss_hot ff_cold ff_hot ;;
    esac
fi

# every tran bounded by a count
awk '/^[ \t]*reset[ \t]*$/ { bounded = 0 }
     /^[ \t]*stop[ \t]+after[ \t]+[0-9]+[ \t]*$/ { bounded = 1 }
     /^[ \t]*\.?tran[ \t]/ && !bounded { print FILENAME ":" FNR ": tran without a stop after count"; bad = 1 }
     END { exit bad }' "$deck" >&2 \
    || { echo "$case_: every tran needs a stop after N line before it" >&2; exit 1; }

options=${RP_STUDY_OPTIONS:-}
if [[ -n $options && ! $options =~ ^[a-z0-9_=.+\ -]+$ ]]; then
    echo "RP_STUDY_OPTIONS: '$options' is not a list of name=value options" >&2
    exit 1
fi

out=${RP_STUDY_OUT:-$root/build/studies}
mkdir -p "$out/$case_"
out=$(cd "$out" && pwd)
sum=$out/$case_/summary.txt
: > "$sum"

for c in "$@"; do
    dir=$out/$case_/$c
    mkdir -p "$dir"
    printf 'set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n' \
        > "$dir/.spiceinit"
    # model section with its passive corner
    r=${passive[$c]}
    awk -v s="${proc[$c]}" '$1 == ".lib" && $2 == s { on = 1; next }
        $1 == ".endl" && on { exit } on && /^\./ { print }' "$lib/sky130.lib.spice" \
        | sed -e "s#^\.include #.include $lib/#" \
              -e "s/res_nom/res_$r/; s/cap_nom/cap_$r/" \
              -e "s/res_typical__cap_typical/res_${r/nom/typical}__cap_${r/nom/typical}/" \
        > "$dir/models.spice"
    grep -q '^\.include' "$dir/models.spice" \
        || { echo "$case_ $c: no model section ${proc[$c]}"; exit 1; }
    # corner lines, netlists
    sed -e "s#^\.lib .*sky130\.lib\.spice tt\$#.include $dir/models.spice#" \
        -e "s#^\.temp 27\$#.temp ${temp[$c]}#" \
        -e "s#\.\./\.\./build/extracted/#$root/build/extracted/#" \
        -e "s#\.\./\.\./cells/#$root/cells/#" \
        -e "s#^\.include \$PDK_ROOT/#.include $PDK_ROOT/#" \
        "$deck" > "$dir/$(basename "$deck")"
    # driver with quartered final stages
    if grep -q '^\.include rp_lodrv_quarter\.spice$' "$deck"; then
        sed -e 's/^\(XNPF .*\) W=12 nf=8$/\1 W=3 nf=2/' \
            -e 's/^\(XPPF .*\) W=36 nf=12$/\1 W=9 nf=3/' \
            -e 's/^\(XNNF .*\) W=6 nf=4$/\1 W=1.5 nf=1/' \
            -e 's/^\(XPNF .*\) W=12 nf=8$/\1 W=3 nf=2/' \
            "$root/cells/rp_lodrv.spice" > "$dir/rp_lodrv_quarter.spice"
        [ "$(grep -cE '^X(NPF|PNF) .* W=3 nf=2$|^XPPF .* W=9 nf=3$|^XNNF .* W=1\.5 nf=1$' \
            "$dir/rp_lodrv_quarter.spice")" = 4 ] \
            || { echo "$case_ $c: the four final stages of cells/rp_lodrv.spice were not all quartered" >&2; exit 1; }
    fi
    if [ -n "$options" ]; then
        grep -q '^\.control' "$dir/$(basename "$deck")" \
            || { echo "$case_: no .control line to put RP_STUDY_OPTIONS before" >&2; exit 1; }
        sed -i "0,/^\.control/s//.options $options\n.control/" "$dir/$(basename "$deck")"
    fi
    status=0
    ( cd "$dir" && SPICE_USERINIT_DIR=$dir \
        ngspice -b "$(basename "$deck")" > run.log 2>&1 ) || status=$?
    # transients cut short
    if grep -q 'simulation interrupted' "$dir/run.log"; then
        count=$(sed -n 's/.*condition met: *stop *after *\([0-9][0-9]*\).*/\1/p' "$dir/run.log" | head -n 1)
        if [ -n "$count" ]; then
            echo "$case_ $c: a tran reached its bound of $count time points before its stop time and gives no figures, see $dir/run.log"
        else
            echo "$case_ $c: a tran was interrupted before its stop time and gives no figures, see $dir/run.log"
        fi
        exit 1
    fi
    if grep -qE 'short of its stop time|simulation\(s\) aborted|[Tt]imestep too small' "$dir/run.log"; then
        echo "$case_ $c: a tran did not reach its stop time and gives no figures, see $dir/run.log"
        exit 1
    fi
    [ "$status" = 0 ] || { echo "$case_ $c: ngspice failed, see $dir/run.log"; exit 1; }
    if grep -qE '^Error|^ERROR|not available' "$dir/run.log"; then
        echo "$case_ $c: errors in $dir/run.log"; exit 1
    fi
    # waveform readings in place of their settle: lines
    while IFS= read -r line; do
        case $line in
            "settle: "*)
                ( cd "$dir" && tclsh "$root/tools/settle.tcl" ${line#settle: } ) \
                    || { echo "$case_ $c: reading '${line#settle: }' failed" >&2; exit 1; } ;;
            *)  printf '%s\n' "$line" ;;
        esac
    done < "$dir/run.log" > "$dir/figures.log"
    # figures: name = value
    grep -E '^[a-z_0-9]+ = [-+0-9.e]+$|^(Total analysis|Total elapsed|Transient (analysis|load|factor|solve)) time|^Circuit (Equations|total non-zeroes)|^Transient (iterations|timepoints) =' \
        "$dir/figures.log" | sed -e "s/^/$c  /" -e 's/ *$//' \
        | tee -a "$sum"
done
