#!/bin/sh
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow

if [ -z "${FLOW_HOME:-}" ] || [ ! -f "$FLOW_HOME/Makefile" ]; then
    echo "flow: FLOW_HOME does not hold the stock flow" >&2
    exit 1
fi

# LOCK
# Held until the script ends, so the flow bench waits for a run that has started
mkdir -p "$root/build"
exec 9>"$root/build/flow.lock"
flock 9

# FRESH WORK FOLDERS
rm -rf "$work"
mkdir -p "$work"
sources=$(python3 "$root/flow/reports.py" --digest "$root")

# STOCK FLOW
# Two threads, so that the flow leaves room for a simulation beside it on a shared machine.
if ! /usr/bin/time -v -o "$work/time.log" \
        make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" PROJECT_ROOT="$root" \
        WORK_HOME="$work" NUM_CORES=2 finish >"$work/flow.log" 2>&1; then
    # make's own error lines only, because the tools' logs hold "name = value" lines
    grep -F '***' "$work/flow.log" | tail -n 3 >&2 || true
    echo "flow: a step of the stock flow failed, see build/flow/flow.log" >&2
    exit 1
fi

awk -F': ' '
    /Elapsed \(wall clock\)/ { wall = $2 }
    /User time/ { user = $2 }
    /System time/ { kernel = $2 }
    /Maximum resident set size/ { peak = $2 }
    END { printf "flow: wall time %s, CPU %.0f s, largest step %.2f GB\n", wall, user + kernel, peak / 1048576 }
' "$work/time.log"

# WORD TICK IN THE NETLISTS
# The multicycle paths of flow/constraint.sdc hold only if every listed flip-flop loads at the
# word tick alone in what synthesis and repair made, not only in the RTL. rx_core's tick is its
# half register.
for netlist in 1_2_yosys.v 6_final.v; do
    if ! python3 "$root/flow/tick_check.py" --gates "$work/results/sky130hd/lane_logic/base/$netlist" \
            --top lane_logic --prefix rx. --tick rx.half --clock rx_clk250 --work "$work/tick_check_$netlist"; then
        echo "flow: a word-tick register of $netlist loads off the tick" >&2
        exit 1
    fi
done

# FIGURES
echo "$sources" >"$work/sources.sha256"
python3 "$root/flow/reports.py" "$work"
