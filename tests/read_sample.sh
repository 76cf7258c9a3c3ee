#!/usr/bin/env bash
# Committed sample libraries and SDF files read in OpenSTA with no warning or error
set -euo pipefail
cd "$(dirname "$0")/.."
command -v sta > /dev/null || { echo "read_sample: sta is not on PATH" >&2; exit 1; }
shopt -s nullglob
libraries=(lib/*/*.lib lib/full/*/*.lib lib/measured/*/*.lib lib/measured/full/*/*.lib)
[ ${#libraries[@]} -gt 0 ] || { echo "read_sample: no committed library under lib/" >&2; exit 1; }
for library in "${libraries[@]}"; do
  echo "read_sample: $library"
  output=$(printf 'read_liberty %s\n' "$library" | sta -no_init -no_splash -exit 2>&1) || { echo "$output"; exit 1; }
  if echo "$output" | grep -E -i 'warning|error' ; then
    echo "read_sample: OpenSTA complained about $library" >&2
    exit 1
  fi
done
echo "read_sample: ${#libraries[@]} libraries read with no warning"

# Read each SDF sample onto the pad ring with its library
corner=tt_tt_025C_1v80_3v30
pad=sky130_fd_io__top_gpiov2
pairs=("lib/sdf/$corner lib/$corner" "lib/sdf/measured/$corner lib/measured/$corner"
       "lib/full/sdf/$corner lib/full/$corner" "lib/measured/full/sdf/$corner lib/measured/full/$corner")
for pair in "${pairs[@]}"; do
  set -- $pair
  sdf="$1/$pad.sdf"
  library="$2/$pad.lib"
  [[ -f $sdf && -f $library ]] || { echo "read_sample: no $sdf or $library" >&2; exit 1; }
  echo "read_sample: $sdf with $library"
  output=$(printf 'read_liberty %s\nread_verilog sta/pad_ring.v\nlink_design pad_ring\nread_sdf %s\nreport_annotated_delay -report_annotated\n' \
    "$library" "$sdf" | sta -no_init -no_splash -exit 2>&1) || { echo "$output"; exit 1; }
  if echo "$output" | grep -E -i 'warning|error' ; then
    echo "read_sample: OpenSTA complained about $sdf" >&2
    exit 1
  fi

  # require the annotated arcs, which OpenSTA would drop without a word for a wrong instance
  annotated=$(echo "$output" | awk '$1 == "cell" && $2 == "arcs" { print $4 }')
  [[ -n $annotated && $annotated -gt 0 ]] || { echo "$output"; echo "read_sample: $sdf annotated no cell arc" >&2; exit 1; }
  echo "read_sample: $annotated cell arcs annotated"
done
echo "read_sample: ${#pairs[@]} SDF files read with no warning"
