#!/usr/bin/env bash
#-------------------------------------------------------------------------------
# logic.sh  Logic bench on the model and reset test
#-------------------------------------------------------------------------------
set -euo pipefail
cd "$(dirname "$0")/.."

work=build/logic
log=$work/logic.log
cases="ideal bit9_p bit8_split bit7_n all_three reset_mid noisy"
noise_seed=1

fail() {
    echo "logic: $*" >&2
    exit 1
}

# One figure line from a log, exactly once
figure() {
    local value
    value=$(sed -n "s/^$2 = \([0-9][0-9]*\)$/\1/p" "$1")
    [[ -n $value && $(wc -l <<< "$value") -eq 1 ]] || fail "no single '$2 = N' line in $1"
    echo "$value"
}

# Ideal array, comparator noise in volts rms as the argument
parameters() {
    awk -v noise="$1" 'BEGIN {
        unit = 9.25e-15
        split("1 1 2 4 8 16 32 64 126 127 127 255 255", groups, " ")
        split("0.25 0.5 1 2", trims, " ")
        print  "# Ideal array, written by benches/logic.sh"
        print  "vrefp 1.3"
        print  "vrefn 0.8"
        printf "unit_cap %.9g\n", unit
        print  "unit_sigma 0.00235"
        print  "cap_tops 1e-15"
        print  "ota_offset 0"
        print  "ota_cm 0.9"
        print  "cmp_offset 0"
        print  "cmp_polarity 1"
        printf "cmp_noise %.9g\n", noise
        print  "out_noise 0"
        for (top = 0; top < 2; top++) print "cap_ground " top " 5e-13"
        for (top = 0; top < 2; top++)
            for (slot = 0; slot < 50; slot++) {
                port  = slot % 25
                units = port < 13 ? groups[port + 1] : trims[(port - 13) % 4 + 1]
                printf "cap %d %d %.9g\n", top, slot, int(slot / 25) == top ? units * unit : 0
            }
        print "ota_gain -1.0 10000"
        print "ota_gain 1.0 10000"
        for (vin = 0.6; vin < 1.55; vin += 0.3) printf "buffer %.2f %.2f\n", vin, vin - 0.5
    }'
}

# Tools
for tool in iverilog vvp awk; do
    command -v "$tool" > /dev/null || fail "$tool is not installed"
done

# Fresh run folder
rm -rf "$work"
mkdir -p "$work"
parameters 0 > "$work/ideal.txt" || fail "the ideal parameter file was not written"
parameters 90e-6 > "$work/noisy.txt" || fail "the noisy parameter file was not written"

# Compile
if ! iverilog -g2012 -Wall -o "$work/logic_bench.vvp" \
        model/logic_bench.sv model/thadrz_model.sv rtl/thadrz_ctrl.sv > "$work/compile_bench.log" 2>&1; then
    cat "$work/compile_bench.log" >&2
    fail "the logic bench did not compile"
fi
if ! iverilog -g2012 -Wall -o "$work/reset_test.vvp" \
        model/reset_test.sv rtl/thadrz_ctrl.sv > "$work/compile_reset.log" 2>&1; then
    cat "$work/compile_reset.log" >&2
    fail "the reset test did not compile"
fi

# Run
# Each case is its own simulation, because the noisy case needs its own
# parameter file and noise seed at the model's start.
: > "$log"
total=0
for name in $cases; do
    case_log=$work/case_$name.log
    arguments=("+params=$work/ideal.txt" "+case=$name")
    [[ $name == noisy ]] && arguments=("+params=$work/noisy.txt" "+noise_seed=$noise_seed" "+case=$name")
    status=0
    vvp -n "$work/logic_bench.vvp" "${arguments[@]}" > "$case_log" 2>&1 || status=$?
    { echo "=== case $name"; cat "$case_log"; } >> "$log"
    if [[ $status -ne 0 ]] || grep -q 'FATAL' "$case_log"; then
        tail -n 5 "$case_log" >&2
        fail "case $name stopped with status $status; its log is $case_log"
    fi
    count=$(figure "$case_log" failures)
    total=$((total + count))
done

status=0
vvp -n "$work/reset_test.vvp" > "$work/reset_test.log" 2>&1 || status=$?
{ echo "=== reset test"; cat "$work/reset_test.log"; } >> "$log"
if [[ $status -ne 0 ]] || grep -q 'FATAL' "$work/reset_test.log"; then
    tail -n 5 "$work/reset_test.log" >&2
    fail "the reset test stopped with status $status; its log is $work/reset_test.log"
fi
unknowns=$(figure "$work/reset_test.log" reset_unknowns)

echo "failures = $total"
echo "reset_unknowns = $unknowns"
