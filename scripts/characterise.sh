#!/usr/bin/env bash
# The README's main job: gpiov2 at tt in push-pull mode on the CI grid, then the kit-median gate and the findings
set -euo pipefail
cd "$(dirname "$0")/.."
bash scripts/setup.sh
workers="${VETRACE_WORKERS:-$(nproc)}"
echo "characterise: $workers workers"
./build/vetrace characterise --workers "$workers" "$@"
echo "characterise: kit-median gate, per-state comparison and findings"
./build/vetrace report
