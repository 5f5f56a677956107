#!/usr/bin/env bash
# Calibration engine logic benches in Icarus
set -u

name=${1:-}
case "$name" in
  bench) top=cal_bench; sources=(benches/cal_bench.sv model/column_model.sv model/adc_model.sv); figure=failures ;;
  reset) top=cal_reset; sources=(benches/cal_reset.sv); figure=unknown_outputs ;;
  *) echo "usage: benches/cal_logic.sh bench|reset" >&2; exit 2 ;;
esac

root=$(cd "$(dirname "$0")/.." && pwd)
folder=${SIGNOFF_DIR:-$root/build/cal_logic/$name}
mkdir -p "$folder" || exit 1
cd "$root" || exit 1

# compile the RTL with the bench
echo "cal_logic: compiling $top in $folder"
if ! iverilog -g2012 -Wall -Wno-timescale -Wno-sensitivity-entire-array -s "$top" -o "$folder/$top.vvp" rtl/*.sv "${sources[@]}" >"$folder/compile.log" 2>&1; then
  cat "$folder/compile.log"
  echo "cal_logic: compilation of $top failed" >&2
  exit 1
fi

# run, keeping the log
vvp -n "$folder/$top.vvp" >"$folder/run.log" 2>&1
status=$?
cat "$folder/run.log"
if [ $status -ne 0 ]; then
  echo "cal_logic: $top exited with $status" >&2
  exit 1
fi

# The bench prints its figure only when its sequence ran to the end.
if ! grep -Eq "^$figure = [0-9]+$" "$folder/run.log"; then
  echo "cal_logic: $top printed no '$figure = N' line" >&2
  exit 1
fi
