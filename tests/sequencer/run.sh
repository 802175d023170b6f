#!/bin/sh
# ============================================================================
# run.sh  Builds and runs the sequencer testbench in Icarus
# ============================================================================
set -u

root=$(cd "$(dirname "$0")/../.." && pwd)
build="$root/build/sequencer"
cells="${PDK_ROOT:?PDK_ROOT is not set}/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"

for file in "$cells/sg13g2_stdcell.v" "$cells/sg13g2_udp.v"; do
    if [ ! -f "$file" ]; then
        echo "run.sh: missing $file" >&2
        exit 1
    fi
done
mkdir -p "$build" || exit 1

# build
# The kit's cell models draw many "sorry: ifnone" notes from Icarus, which
# ignores specify blocks anyway, so the compile log is shown only on error.
if ! iverilog -g2012 -s lunsa_seq_tb -o "$build/lunsa_seq_tb.vvp" \
        "$root/tests/sequencer/lunsa_seq_tb.sv" "$root/rtl/lunsa_seq.sv" \
        -l "$cells/sg13g2_stdcell.v" -l "$cells/sg13g2_udp.v" \
        > "$build/compile.log" 2>&1; then
    cat "$build/compile.log" >&2
    echo "run.sh: the testbench did not compile" >&2
    exit 1
fi

# run
vvp -n "$build/lunsa_seq_tb.vvp" > "$build/sim.log" 2>&1
status=$?
grep -v '\$finish called' "$build/sim.log"

# A failed check is a figure. Only a run that did not reach its end is an
# error, so both figures must be there exactly once.
if [ "$status" -ne 0 ]; then
    echo "run.sh: vvp exited with status $status" >&2
    exit 1
fi
for figure in failures unknown_outputs; do
    count=$(grep -c "^$figure = [0-9][0-9]*\$" "$build/sim.log")
    if [ "$count" -ne 1 ]; then
        echo "run.sh: $figure printed $count times, expected once" >&2
        exit 1
    fi
done
exit 0
