#!/bin/sh
# Runs the engine's Icarus benches and prints their results as figures.
set -eu

out=${SIGNOFF_DIR:-build/trim}
mkdir -p "$out"

# RC spreads of the search, -30% to +30% around the loop study's R1 C1
scales="0.70 0.76 0.85 0.93 0.97 1.00 1.03 1.08 1.17 1.26 1.30"
nominal=$(python3 model/params.py rc)

# a bench that ends without its summary line has not run
summary() {
  grep -E '^[0-9]+ passed, [0-9]+ failed$' "$1" | tail -n 1 | sed 's/.* passed, \([0-9]*\) failed/\1/'
}

failures=0
for scale in $scales; do
  case_dir="$out/rc_$scale"
  mkdir -p "$case_dir"
  python3 model/params.py nominal --rc-scale "$scale" "$case_dir/model_params.txt"
  python3 model/params.py include "$case_dir/model_params.txt" "$case_dir/model_params.svh"
  iverilog -g2012 -Wall -I "$case_dir" -o "$case_dir/trim_engine_tb.vvp" \
    -P "trim_engine_tb.RC_SCALE=$scale" -P "trim_engine_tb.RC_NOMINAL=$nominal" \
    rtl/trim_engine.sv rtl/ctdsm_model.sv tb/trim_engine_tb.sv >&2
  vvp -n "$case_dir/trim_engine_tb.vvp" > "$case_dir/trim_engine_tb.log"
  case_failures=$(summary "$case_dir/trim_engine_tb.log")
  if [ -z "$case_failures" ]; then
    echo "trim engine bench at RC x $scale gave no summary" >&2
    exit 1
  fi
  grep -E '^(FAIL|rc )' "$case_dir/trim_engine_tb.log" >&2 || true
  failures=$((failures + case_failures))
done

iverilog -g2012 -Wall -o "$out/trim_engine_reset_tb.vvp" rtl/trim_engine.sv tb/trim_engine_reset_tb.sv >&2
vvp -n "$out/trim_engine_reset_tb.vvp" > "$out/trim_engine_reset_tb.log"
reset_failures=$(summary "$out/trim_engine_reset_tb.log")
unknown=$(sed -n 's/^unknown outputs: \([0-9]*\)$/\1/p' "$out/trim_engine_reset_tb.log")
if [ -z "$reset_failures" ] || [ -z "$unknown" ]; then
  echo "trim engine reset bench gave no summary" >&2
  exit 1
fi

echo "failures = $((failures + reset_failures))"
echo "unknown_outputs = $unknown"
