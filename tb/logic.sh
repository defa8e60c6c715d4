#!/usr/bin/env bash
set -euo pipefail

cd "$(dirname "$0")/.."
run=${SIGNOFF_DIR:-build/logic}
mkdir -p "$run"
run=$(cd "$run" && pwd)

fail() {
  echo "logic: $*" >&2
  exit 1
}

typical=tests/cases/ikalna_model_tt.params
sources=(rtl/ikalna_seq.sv model/ikalna_model.sv)
benches=(ikalna_seq_tb ikalna_reset_tb)

for file in "${sources[@]}" "$typical" "${benches[@]/%/.sv}"; do
  [[ $file == ikalna_* ]] && file=tb/$file
  [[ -f $file ]] || fail "missing $file"
done

# The pair's gm sets the gain from tport to rfout. At 0.2 of typical the gain falls to about 7 dB
# and the 15 dB step reads well under the 60 mV threshold, so the part reads 00. Typical reads 10.
# Above 3 times typical the input match leaves 50 ohm and the gain flattens near 21 dB, so 6 times
# is taken, where the 25 dB step reads well over the threshold and the part reads 11.
scale_parameter() {
  local name=$1 scale=$2 output=$3
  awk -v name="$name" -v scale="$scale" -v CONVFMT=%.9g '
    $1 == name { $2 = $2 * scale; found++ }
    { print }
    END { if (found != 1) exit 1 }
  ' "$typical" > "$output" || fail "$typical has no single line for $name"
}

cp "$typical" "$run/typical.params"
scale_parameter pair_gm_s 0.2 "$run/low_gain.params"
scale_parameter pair_gm_s 6 "$run/high_gain.params"

# compile and run
for bench in "${benches[@]}"; do
  if ! iverilog -g2012 -Wall -o "$run/$bench.vvp" "${sources[@]}" "tb/$bench.sv" \
      > "$run/$bench.compile.log" 2>&1; then
    cat "$run/$bench.compile.log" >&2
    fail "$bench did not compile"
  fi
  cat "$run/$bench.compile.log" >&2

  status=0
  (cd "$run" && vvp -n "$bench.vvp") > "$run/$bench.log" 2>&1 || status=$?
  if ((status != 0)); then
    tail -n 3 "$run/$bench.log" >&2
    fail "$bench stopped with status $status (see $run/$bench.log)"
  fi
  if grep -q 'VVP ERROR' "$run/$bench.log"; then
    grep -m 3 'VVP ERROR' "$run/$bench.log" >&2
    fail "$bench hit a simulator error (see $run/$bench.log)"
  fi
done

# figures
last_figure() {
  local log=$1 name=$2 line
  line=$(tail -n 1 "$log")
  [[ $line =~ ^$name\ =\ ([0-9]+)$ ]] || fail "$log does not end in '$name = N'"
  echo "${BASH_REMATCH[1]}"
}

failures=$(last_figure "$run/ikalna_seq_tb.log" failures)
unknown_outputs=$(last_figure "$run/ikalna_reset_tb.log" unknown_outputs)

# messages of both benches, without their figure lines
for bench in "${benches[@]}"; do
  grep -Ev '^[A-Za-z_][A-Za-z0-9_.]* = ' "$run/$bench.log" | sed "s/^/$bench: /" || true
done

echo "failures = $failures"
echo "unknown_outputs = $unknown_outputs"
