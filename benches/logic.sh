#!/bin/sh
# Runs the self-checking counter bench and the reset test, and prints their figures.

folder=${SIGNOFF_DIR:-build/logic}
mkdir -p "$folder" || exit 1

for tool in iverilog vvp grep; do
    if ! command -v "$tool" > /dev/null 2>&1; then
        echo "logic.sh: $tool is missing" >&2
        exit 1
    fi
done

# IDEAL CHANNEL
# Cs is 0.25 pF per unit, with the specification's 200 fF on x and 50 fF on y.
params="+offset=0 +avdd=3.3"
code=0
for cs in 2.5e-13 5e-13 7.5e-13 1e-12 1.25e-12 1.5e-12 1.75e-12 2e-12; do
    params="$params +cs$code=$cs +cpy$code=5e-14 +cpx$code=2e-13"
    code=$((code + 1))
done

# BUILD
iverilog -g2012 -o "$folder/logic_bench.vvp" \
    model/channel_model.sv model/readout_model.sv benches/logic_bench.sv rtl/window_counter.sv || exit 1
iverilog -g2012 -o "$folder/logic_reset.vvp" \
    benches/logic_reset.sv rtl/window_counter.sv || exit 1

# RUNS
# Each run must end by itself and print its figure exactly once.
run() {
    name=$1
    figure=$2
    shift 2
    vvp -n "$folder/$name.vvp" "$@" > "$folder/$name.log" 2>&1
    status=$?
    cat "$folder/$name.log"
    if [ $status -ne 0 ]; then
        echo "logic.sh: $name exited with status $status" >&2
        exit 1
    fi
    if [ "$(grep -cE "^$figure = [0-9]+\$" "$folder/$name.log")" -ne 1 ]; then
        echo "logic.sh: $name did not print one '$figure = N' line" >&2
        exit 1
    fi
}

run logic_bench failures $params
run logic_reset unknown_outputs
