#!/usr/bin/env bash
# CPU time of each bench
set -euo pipefail
cd "$(dirname "$0")/.."
corner=${1:-tt}
out=build/bench_times
mkdir -p "$out"
printf '%-20s %10s\n' bench cpu_s
for bench in readout inl cds_gain gain_offset_step settle noise ota_loop threshold bias_startup \
        sample_hold_block column_sink_block comparator_block supply_step bus_settle standby; do
    echo "timing $bench at $corner" >&2
    /usr/bin/time -f '%U %S' -o "$out/$bench.time" \
        signoff sim signoff/column.toml "$bench" --corner "$corner" --samples 0 -j 1 \
        --out "$out/$bench" > "$out/$bench.log" 2>&1 || { echo "$bench failed" >&2; exit 1; }
    printf '%-20s %10.1f\n' "$bench" "$(awk '{print $1+$2}' "$out/$bench.time")"
done
