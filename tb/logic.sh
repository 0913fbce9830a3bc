#!/usr/bin/env bash
# Decoder testbench and reset test under Icarus, for the sign-off's logic bench
set -u

root=$(cd "$(dirname "$0")/.." && pwd)
out=${1:-${SIGNOFF_DIR:-$root/build/logic}}
mkdir -p "$out" && out=$(cd "$out" && pwd) && cd "$root" || exit 1

# compile and run one testbench, its log in the work folder
run_bench() {
  local name=$1
  shift
  if ! iverilog -g2012 -Wall -o "$out/$name.vvp" "$@" > "$out/$name.compile.log" 2>&1; then
    cat "$out/$name.compile.log"
    echo "logic: $name does not compile" >&2
    return 1
  fi
  if ! vvp -n "$out/$name.vvp" > "$out/$name.log" 2>&1; then
    tail -n 20 "$out/$name.log"
    echo "logic: $name stopped with an error" >&2
    return 1
  fi
}

# the one line NAME = N of a log
figure() {
  local name=$1 log=$2 lines
  lines=$(grep -E "^$name = [0-9]+\$" "$log")
  if [ "$(printf '%s\n' "$lines" | grep -c .)" -ne 1 ]; then
    echo "logic: $log holds no single line '$name = N'" >&2
    return 1
  fi
  printf '%s\n' "$lines"
}

status=0
if run_bench nakiva_dec_tb rtl/nakiva_dec.sv model/nakiva_model.sv tb/nakiva_dec_tb.sv; then
  grep -E '^(FAIL|code|model gain line)' "$out/nakiva_dec_tb.log"
  figure failures "$out/nakiva_dec_tb.log" || status=1
else
  status=1
fi

if run_bench nakiva_reset_tb rtl/nakiva_dec.sv tb/nakiva_reset_tb.sv; then
  grep -E '^CTL' "$out/nakiva_reset_tb.log"
  figure reset_unknowns "$out/nakiva_reset_tb.log" || status=1
  figure release_unknowns "$out/nakiva_reset_tb.log" || status=1
else
  status=1
fi
exit $status
