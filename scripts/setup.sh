#!/usr/bin/env bash
# Set-up shared by the README's commands: packages, configure and build
set -euo pipefail
cd "$(dirname "$0")/.."

# the Python package of tests/liberty_reader.py
liberty_parser_version="0.0.29"

# install the Debian packages the build and tests use
packages="cmake g++ make libgtest-dev libtoml11-dev bison flex gnuplot-nox python3-venv"
missing=""
for package in $packages; do
  dpkg -s "$package" > /dev/null 2>&1 || missing="$missing $package"
done
if [ -n "$missing" ]; then
  echo "setup: installing$missing"
  apt-get update -qq
  DEBIAN_FRONTEND=noninteractive apt-get install -y -qq $missing > /dev/null
fi

# check the machine's tools and kit
for tool in ngspice sta yosys iverilog signoff gnuplot; do
  command -v "$tool" > /dev/null || { echo "setup: $tool is not on PATH" >&2; exit 1; }
done
[ -n "${PDK_ROOT:-}" ] && [ -d "$PDK_ROOT/sky130A/libs.ref/sky130_fd_io" ] || {
  echo "setup: PDK_ROOT does not hold sky130A's sky130_fd_io" >&2; exit 1; }

# make the virtual environment of the independent Liberty reader
installed_version() {
  build/venv/bin/python -c "import importlib.metadata as m; print(m.version('liberty-parser'))" 2> /dev/null
}
if [ "$(installed_version)" != "$liberty_parser_version" ]; then
  echo "setup: virtual environment build/venv with liberty-parser $liberty_parser_version"
  rm -rf build/venv
  /usr/bin/python3 -m venv build/venv
  build/venv/bin/pip install --quiet --disable-pip-version-check "liberty-parser==$liberty_parser_version"
  [ "$(installed_version)" = "$liberty_parser_version" ] || { echo "setup: liberty-parser did not install" >&2; exit 1; }
fi

# configure and build
echo "setup: building"
cmake -S . -B build -DCMAKE_BUILD_TYPE=Release > build.configure.log
cmake --build build -j "$(nproc)" > build.make.log || { tail -40 build.make.log >&2; exit 1; }
echo "setup: built build/vetrace"
