#!/usr/bin/env bash
set -euo pipefail

# One of the encoder's Icarus benches: encoder_bench prints failures, encoder_reset prints
# unknown_outputs.
bench=${1:?usage: encoder_run.sh encoder_bench|encoder_reset [build folder]}
case "$bench" in
  encoder_bench) figure=failures ;;
  encoder_reset) figure=unknown_outputs ;;
  *) echo "encoder_run: unknown bench $bench" >&2; exit 2 ;;
esac
root=$(cd "$(dirname "$0")/.." && pwd)
build=${2:-build/$bench}
sources=(
  "$root/benches/$bench.sv"
  "$root/rtl/encoder.sv"
  "$root/rtl/encoder_demux.sv"
  "$root/rtl/encoder_bubble.sv"
  "$root/rtl/encoder_gray.sv"
  "$root/rtl/encoder_binary.sv"
)

for tool in iverilog vvp; do
  if ! command -v "$tool" > /dev/null; then
    echo "$bench: $tool not found" >&2
    exit 2
  fi
done

mkdir -p "$build"
if ! iverilog -g2012 -o "$build/$bench.vvp" "${sources[@]}"; then
  echo "$bench: compilation failed" >&2
  exit 1
fi

if ! vvp -n "$build/$bench.vvp" > "$build/$bench.log" 2>&1; then
  grep -v ' = ' "$build/$bench.log" >&2 || true
  echo "$bench: simulation failed" >&2
  exit 1
fi

# One figure line or none at all, so a crash never reads as a pass
if [ "$(grep -c -E "^$figure = [0-9]+\$" "$build/$bench.log")" -ne 1 ]; then
  grep -v ' = ' "$build/$bench.log" >&2 || true
  echo "$bench: no $figure count printed" >&2
  exit 1
fi
cat "$build/$bench.log"
