#!/bin/bash
# Logic bench: the phase generator testbench around the model, then the reset test

set -eu -o pipefail

out=${SIGNOFF_DIR:-build/logic}
params=${LOGIC_PARAMS:-model/tt.params}
mkdir -p "$out"

if [ ! -f "$params" ]; then
    echo "tb/run.sh: no model parameters at $params" >&2
    exit 1
fi

# compile
iverilog -g2012 -Wall -o "$out/phase_gen_tb.vvp" tb/phase_gen_tb.sv rtl/phase_gen.sv model/sampler_model.sv
iverilog -g2012 -Wall -o "$out/reset_tb.vvp" tb/reset_tb.sv rtl/phase_gen.sv

# simulate, printing both logs even when one stops
status=0
vvp -n "$out/phase_gen_tb.vvp" +params="$params" > "$out/phase_gen_tb.log" || status=1
vvp -n "$out/reset_tb.vvp" > "$out/reset_tb.log" || status=1
cat "$out/phase_gen_tb.log" "$out/reset_tb.log"
if [ "$status" != 0 ]; then
    echo "tb/run.sh: a simulation stopped with an error" >&2
    exit 1
fi

# A bench that stopped early leaves its figure out, which must not pass.
for figure in phase_gen_tb:failures reset_tb:unknowns; do
    log="$out/${figure%%:*}.log"
    if [ "$(grep -c -E "^${figure#*:} = [0-9]+$" "$log")" != 1 ]; then
        echo "tb/run.sh: no single '${figure#*:} = N' line in $log" >&2
        exit 1
    fi
done
