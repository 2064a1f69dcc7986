#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# run.sh    sequencer flow with slack, power and DRC
# ----------------------------------------------------------------------------

set -euo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
work=${SIGNOFF_DIR:-$root/build/flow/sequencer}
results=$work/results/ihp-sg13g2/column_sequencer/base
reports=$work/reports/ihp-sg13g2/column_sequencer/base
liberty=$FLOW_HOME/platforms/ihp-sg13g2/lib
decks=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc
export TMPDIR=/tmp

fail() {
    echo "$1"
    exit 1
}

# ----------------------------------------------------------------------------
# Flow
# ----------------------------------------------------------------------------

mkdir -p "$work"
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"
make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/sequencer/config.mk" WORK_HOME="$work" \
    PROJECT_ROOT="$root" NUM_CORES=2 finish > "$work/flow.log" 2>&1 \
    || { tail -20 "$work/flow.log"; fail "stock flow failed; see $work/flow.log"; }

# ----------------------------------------------------------------------------
# Slack, one corner at a time
# ----------------------------------------------------------------------------

for corner in slow fast; do
    case $corner in
        slow) corner_liberty=$liberty/sg13g2_stdcell_slow_1p08V_125C.lib ;;
        fast) corner_liberty=$liberty/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
    esac
    SEQUENCER_RESULTS=$results SEQUENCER_CORNER=$corner SEQUENCER_LIBERTY=$corner_liberty \
        SEQUENCER_SDC=$root/flow/sequencer/constraint.sdc \
        openroad -no_init -exit "$root/flow/sequencer/slack.tcl" > "$work/slack_$corner.log" 2>&1 \
        || fail "slack at $corner failed; see $work/slack_$corner.log"
    grep -E '^(setup|hold|slack)_' "$work/slack_$corner.log" || fail "no slack printed at $corner"
done

# ----------------------------------------------------------------------------
# Power at typical
# ----------------------------------------------------------------------------
# The logic bench runs again on the routed netlist for its activity, because
# a VCD of the RTL names only the ports and OpenSTA then gives every internal
# net zero activity. The netlist keeps a port named ref, a keyword of
# SystemVerilog, so it is read under Verilog-2005 keywords.

routed=$work/routed
cells=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
rm -rf "$routed"
mkdir -p "$routed"
{
    echo '`timescale 1ns / 1ps'
    echo '`begin_keywords "1364-2005"'
    cat "$results/6_final.v"
    echo '`end_keywords'
} > "$routed/column_sequencer.v"

(cd "$root" && SIGNOFF_DIR=$routed \
    SEQUENCER_DESIGN="$routed/column_sequencer.v $cells/sg13g2_stdcell.v $cells/sg13g2_udp.v" \
    tclsh tests/sequencer/run.tcl bench "+vcd=$routed/sequencer.vcd") > "$work/bench_routed.log" 2>&1 \
    || fail "logic bench on the routed netlist failed; see $work/bench_routed.log"
grep -qx 'failures = 0' "$work/bench_routed.log" \
    || fail "the routed netlist fails the logic bench; see $work/bench_routed.log"
[[ -s $routed/sequencer.vcd ]] || fail "the logic bench wrote no activity"

SEQUENCER_RESULTS=$results SEQUENCER_LIBERTY=$liberty/sg13g2_stdcell_typ_1p20V_25C.lib \
    SEQUENCER_SDC=$root/flow/sequencer/constraint.sdc SEQUENCER_VCD=$routed/sequencer.vcd \
    openroad -no_init -exit "$root/flow/sequencer/power.tcl" > "$work/power_typical.log" 2>&1 \
    || fail "power at typical failed; see $work/power_typical.log"
grep -E '^(annotated|power)_' "$work/power_typical.log" || fail "no power printed at typical"

# ----------------------------------------------------------------------------
# Violations
# ----------------------------------------------------------------------------
# Density is left out: the kit's density rules hold over a whole chip and
# 800 um windows, not over a block of this size.

[[ -f $reports/5_route_drc.rpt ]] || fail "detailed routing wrote no violation report"
route_violations=$(grep -c 'violation type' "$reports/5_route_drc.rpt" || true)

kit_violations=0
for deck in "$decks/ihp-sg13g2.drc" "$decks/rule_decks/sg13g2_maximal.drc"; do
    name=$(basename "$deck" .drc)
    klayout -b -zz -r "$deck" -rd input="$results/6_final.gds" -rd topcell=column_sequencer \
        -rd report="$work/$name.lyrdb" -rd log="$work/$name.log" -rd threads=1 -rd run_mode=flat \
        > "$work/$name.out" 2>&1 || fail "KLayout deck $name failed; see $work/$name.out"
    grep -q 'completed' "$work/$name.out" || fail "KLayout deck $name did not finish"
    count=$(grep -c '<item>' "$work/$name.lyrdb" || true)
    kit_violations=$((kit_violations + count))
done

echo "route_violations = $route_violations"
echo "kit_drc_violations = $kit_violations"
echo "drc_violations = $((route_violations + kit_violations))"
