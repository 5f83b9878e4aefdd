#!/bin/sh
# cocpam model tests
set -u

root=$(cd "$(dirname "$0")/../.." && pwd)
params="$root/tests/cases/model_tt.params"
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
failed=0

fail() {
    echo "model-test: FAIL: $1"
    failed=1
}

# expect_refusal LABEL WORDS COMMAND...: the command must exit non-zero and print WORDS
expect_refusal() {
    label=$1
    words=$2
    shift 2
    if "$@" > "$work/refusal.log" 2>&1; then
        fail "$label ran, but must be refused"
    elif ! grep -q "$words" "$work/refusal.log"; then
        fail "$label was refused without '$words'"
        cat "$work/refusal.log"
    else
        echo "model-test: $label refused as expected"
    fi
}

# Lint both model files
echo "model-test: verilator lint of model/cocpam.sv and model/cocpam_stream.sv"
verilator --lint-only -Wall --timing "$root/model/cocpam.sv" --top-module cocpam || fail "lint of cocpam"
verilator --lint-only -Wall --timing "$root/model/cocpam.sv" "$root/model/cocpam_stream.sv" \
    --top-module cocpam_stream || fail "lint of cocpam_stream"

# Run the self-checking testbench
echo "model-test: testbench on $params"
if iverilog -g2012 -o "$work/tb.vvp" "$root/model/cocpam.sv" "$root/tests/model/cocpam_tb.sv"; then
    (cd "$work" && vvp -n tb.vvp "+params=$params") > "$work/tb.log" 2>&1
    status=$?
    cat "$work/tb.log"
    if [ $status -ne 0 ] || ! grep -q "^cocpam_tb: PASS" "$work/tb.log"; then
        fail "testbench"
    fi
else
    fail "testbench does not compile"
fi

# Play a short stream through the stream top
echo "model-test: stream top on eight bits"
printf '0 0\n1 1\n0 1\n1 0\n1 1\n0 0\n1 0\n0 1\n' > "$work/bits.txt"
if iverilog -g2012 -o "$work/stream.vvp" "$root/model/cocpam.sv" "$root/model/cocpam_stream.sv"; then
    if (cd "$work" && vvp -n stream.vvp "+params=$params" +bits=bits.txt +ui=50e-12 +msb_code=8 +lsb_code=8 \
            +out=stream.dat) > "$work/stream.log" 2>&1; then
        lines=$(wc -l < "$work/stream.dat")
        header=$(head -n 1 "$work/stream.dat")
        last=$(tail -n 1 "$work/stream.dat" | awk '{ printf "%.4g", $1 * 1e12 }')
        if [ "$header" != "time vd" ] || [ "$lines" -ne 402 ] || [ "$last" != "399.5" ]; then
            fail "stream table has header '$header', $lines lines and ends at $last ps, not 402 lines to 399.5 ps"
        else
            echo "model-test: stream table of $lines lines up to $last ps"
        fi
    else
        cat "$work/stream.log"
        fail "stream top"
    fi
else
    fail "stream top does not compile"
fi

# Refuse missing and garbled inputs
grep -v '^msb_damping ' "$params" > "$work/missing.params"
sed 's/^lsb_gain .*/lsb_gain 0.3x/' "$params" > "$work/garbled.params"
sed 's/^pd_level .*/pd_level nan/' "$params" > "$work/nan.params"
printf '0 0\n2 1\n' > "$work/badbits.txt"
run_stream() {
    (cd "$work" && vvp -n stream.vvp "$@" +ui=50e-12 +msb_code=8 +lsb_code=8 +out=refused.dat)
}
expect_refusal "a file without msb_damping" "lacks msb_damping" run_stream +params=missing.params +bits=bits.txt
expect_refusal "a garbled lsb_gain" "lsb_gain carries x" run_stream +params=garbled.params +bits=bits.txt
expect_refusal "a NaN pd_level" "pd_level is not a number" run_stream +params=nan.params +bits=bits.txt
expect_refusal "a missing parameter file" "cannot open" run_stream +params=none.params +bits=bits.txt
expect_refusal "no +params" "no +params" run_stream +bits=bits.txt
expect_refusal "a bit of 2" "is not two bits" run_stream "+params=$params" +bits=badbits.txt
expect_refusal "no +bits" "no +bits" run_stream "+params=$params"

if [ $failed -ne 0 ]; then
    echo "model-test: FAILED"
    exit 1
fi
echo "model-test: PASS"
