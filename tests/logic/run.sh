#!/bin/sh
# Sinpa logic tests, run from the project root
set -u

RTL="rtl/sinpa_logic.sv rtl/sinpa_sequencer.sv rtl/sinpa_calibration.sv rtl/sinpa_correction.sv"
OUT=build/tests/logic
mkdir -p "$OUT" build/rtl
status=0

# build the benches and the d_cosim image
echo "building tb_logic_vectors"
iverilog -g2012 -Wall -s tb_logic_vectors -o "$OUT/tb_logic_vectors.vvp" tests/logic/tb_logic_vectors.sv $RTL || exit 1
echo "building tb_sinpa_logic"
iverilog -g2012 -Wall -s tb_sinpa_logic -o "$OUT/tb_sinpa_logic.vvp" tests/logic/tb_sinpa_logic.sv $RTL || exit 1
echo "building tb_reset"
iverilog -g2012 -Wall -s tb_reset -o "$OUT/tb_reset.vvp" tests/logic/tb_reset.sv $RTL || exit 1
echo "building build/rtl/sinpa_logic.vvp"
iverilog -g2012 -Wall -o build/rtl/sinpa_logic.vvp rtl/sinpa_logic_cosim.sv $RTL || exit 1

# run the logic against the model's vectors
echo "running tb_logic_vectors"
vvp -n "$OUT/tb_logic_vectors.vvp" +vectors=tests/cases/logic_vectors.txt | tee "$OUT/tb_logic_vectors.log"
if ! grep -q '^failures = 0$' "$OUT/tb_logic_vectors.log"; then
    echo "tb_logic_vectors failed"
    status=1
fi

# a missing or cut vector file must fail
echo "running tb_logic_vectors on a missing and a cut file"
head -n 40 tests/cases/logic_vectors.txt > "$OUT/cut_vectors.txt"
for file in "$OUT/missing_vectors.txt" "$OUT/cut_vectors.txt"; do
    if ! vvp -n "$OUT/tb_logic_vectors.vvp" +vectors="$file" | grep -Eq '^failures = [1-9][0-9]*$'; then
        echo "tb_logic_vectors did not fail on $file"
        status=1
    fi
done

# run the closed-loop bench with its own pipeline
echo "running tb_sinpa_logic"
vvp -n "$OUT/tb_sinpa_logic.vvp" | tee "$OUT/tb_sinpa_logic.log"
if ! grep -Eq '^[0-9]+ passed, 0 failed$' "$OUT/tb_sinpa_logic.log"; then
    echo "tb_sinpa_logic failed"
    status=1
fi

# run the reset test
echo "running tb_reset"
vvp -n "$OUT/tb_reset.vvp" | tee "$OUT/tb_reset.log"
if ! grep -q '^unknown_outputs = 0$' "$OUT/tb_reset.log"; then
    echo "tb_reset failed"
    status=1
fi

# run the d_cosim smoke test in ngspice
echo "running tests/cases/cosim_smoke.sp"
ngspice -b tests/cases/cosim_smoke.sp > "$OUT/cosim_smoke.log" 2>&1
grep -E '^(bit order|cal_done rose|cal_done never|cal_done_cycle)' "$OUT/cosim_smoke.log"
cycles=$(sed -n 's/^cal_done_cycle = \([0-9.e+-]*\)$/\1/p' "$OUT/cosim_smoke.log")
if ! grep -q '^bit order matches$' "$OUT/cosim_smoke.log" || [ -z "$cycles" ] \
    || ! python3 -c "import sys; sys.exit(0 if float('$cycles') <= 64 else 1)"; then
    echo "cosim_smoke failed"
    status=1
fi

if [ $status -eq 0 ]; then
    echo "logic tests passed"
else
    echo "logic tests failed"
fi
exit $status
