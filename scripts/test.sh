#!/usr/bin/env bash
# The README's test command: build, then every unit test
set -euo pipefail
cd "$(dirname "$0")/.."
bash scripts/setup.sh
echo "test: running ctest"
ctest --test-dir build --output-on-failure -j "$(nproc)"
