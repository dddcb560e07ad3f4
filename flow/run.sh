#!/usr/bin/env bash
# ==============================================================================
# run.sh
# Controller through the stock OpenROAD flow and OpenSTA
# ==============================================================================
set -euo pipefail

WORK=build/flow
RESULTS=$WORK/results/ihp-sg13g2/kearam_ctrl/base

fail() {
    echo "flow/run.sh: $*" >&2
    exit 1
}

# ------------------------------------------------------------------------------
# Tools and kit
# ------------------------------------------------------------------------------

[ -f flow/config.mk ] || fail "start from the project's root"
for tool in make yosys openroad sta klayout python3; do
    command -v "$tool" >/dev/null || fail "missing tool: $tool"
done
[ -f "${FLOW_HOME:-}/Makefile" ] || fail "FLOW_HOME does not hold the stock OpenROAD flow"
CELL_LIB=${PDK_ROOT:-}/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
[ -d "$CELL_LIB" ] || fail "missing kit: $CELL_LIB"
DRC_DECK=$FLOW_HOME/platforms/ihp-sg13g2/drc/sg13g2_minimal.lydrc
[ -f "$DRC_DECK" ] || fail "missing DRC deck: $DRC_DECK"

# The environment names another kit, and the tools get a home of their own.
export PLATFORM=ihp-sg13g2
export PDK=ihp-sg13g2
export TMPDIR=/tmp

rm -rf "$WORK"
mkdir -p "$WORK/home"
export HOME=$PWD/$WORK/home

# ------------------------------------------------------------------------------
# Stock flow
# ------------------------------------------------------------------------------

echo "flow/run.sh: stock flow, log in $WORK/flow.log" >&2
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG=flow/config.mk WORK_HOME="$WORK" NUM_CORES=2 finish \
    > "$WORK/flow.log" 2>&1 || fail "the stock flow stopped, see $WORK/flow.log"
for file in 6_final.gds 6_final.v 6_final.spef; do
    [ -s "$RESULTS/$file" ] || fail "the flow wrote no $RESULTS/$file"
done

# ------------------------------------------------------------------------------
# Layout rules
# ------------------------------------------------------------------------------
# Density and fill rules are left to the chip, whose fill covers the macro.

echo "flow/run.sh: KLayout rules, log in $WORK/drc.log" >&2
klayout -zz -rd in_gds="$RESULTS/6_final.gds" -rd report_file="$PWD/$WORK/drc.lyrdb" \
    -rd densityRules=false -rd threads=1 -r "$DRC_DECK" \
    > "$WORK/drc.log" 2>&1 || fail "KLayout's rule check stopped, see $WORK/drc.log"

# ------------------------------------------------------------------------------
# Timing, one corner a session
# ------------------------------------------------------------------------------

sta_corner() {
    echo "flow/run.sh: OpenSTA at the $1 corner, log in $WORK/sta_$1.log" >&2
    KEARAM_LIBERTY=$CELL_LIB/$2 KEARAM_NETLIST=$RESULTS/6_final.v KEARAM_SPEF=$RESULTS/6_final.spef \
        KEARAM_SDC=flow/kearam_ctrl.sdc sta -no_init -exit flow/sta.tcl \
        > "$WORK/sta_$1.log" 2>&1 || fail "OpenSTA stopped at the $1 corner, see $WORK/sta_$1.log"
}

sta_corner slow sg13g2_stdcell_slow_1p08V_125C.lib
sta_corner fast sg13g2_stdcell_fast_1p32V_m40C.lib

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

if [ -n "${SIGNOFF_DIR:-}" ]; then
    cp "$WORK/flow.log" "$WORK/drc.log" "$WORK/drc.lyrdb" "$WORK/sta_slow.log" "$WORK/sta_fast.log" "$SIGNOFF_DIR/"
fi
python3 flow/flow_figures.py "$WORK"
