#!/usr/bin/env bash
# Rebuild of vetrace in a copy of the project, for a planted fault in its sources
# signoff applies the fault's patch to a copy of the project and runs this from the copy's root as the fault's
# build step. The copied build folder holds a CMake cache that names the original sources, so building there
# would compile the original tree. The tool is therefore configured afresh in build/fault, and the vetrace
# command given after the script's name is run with it, such as
#   bash tests/faults/rebuild_vetrace.sh sdf
set -euo pipefail

# Check the copy
if [[ ! -f CMakeLists.txt || ! -d src/sdf ]]; then
  echo "rebuild_vetrace: run from the project's root" >&2
  exit 1
fi
if [[ $# -eq 0 ]]; then
  echo "rebuild_vetrace: name the vetrace command to run after the build" >&2
  exit 1
fi

# Build the tool alone
echo "rebuild_vetrace: configuring build/fault"
cmake -S . -B build/fault -DCMAKE_BUILD_TYPE=RelWithDebInfo > build/fault.configure.txt
echo "rebuild_vetrace: building build/fault/vetrace"
cmake --build build/fault --target vetrace -j 2 > build/fault.build.txt

# Run the command with the rebuilt tool
echo "rebuild_vetrace: build/fault/vetrace $*"
build/fault/vetrace "$@"
