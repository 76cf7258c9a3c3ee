#!/usr/bin/env bash
# Deliberate test bug for the planted fault "output PMOS length doubled"
# It is applied to a copy of the project and its build only, by the fault's build step.
#
# Doubles L of the PMOS pull-ups that drive PAD to VDDIO in push-pull mode (DM = 110), so the
# PAD rise slows down. Run from the project root as
#   bash tests/faults/output_pmos_length_doubled.sh [NETLIST]
# NETLIST defaults to build/netlist/sky130_fd_io__top_gpiov2.sp and is edited in place.
set -euo pipefail

netlist=${1:-build/netlist/sky130_fd_io__top_gpiov2.sp}

# Check the input
if [[ ! -f $netlist ]]; then
  echo "output_pmos_length_doubled: no netlist at $netlist" >&2
  exit 1
fi
command -v python3 > /dev/null || { echo "output_pmos_length_doubled: python3 is not on PATH" >&2; exit 1; }

echo "output_pmos_length_doubled: editing $netlist"
python3 - "$netlist" << 'PYTHON'
import os
import re
import shutil
import sys

# Pull-up cells and their device model
# The unit cell holds one card that gpio_pudrvr_strong instances 27 times (gates PU_H_N[3],
# PU_H_N[2] and five spares tied off by TIE_HI_ESD). The strong_slow cell is the pull-up on
# PU_H_N[1], which reaches PAD through com_res_strong_slow and res250only_small. PUEN_H[1]
# enables both in DM = 110, so together they are two cards.
PULL_UP_CELLS = (
    "sky130_fd_io__gpio_pudrvr_unit_2_5",
    "sky130_fd_io__com_pudrvr_strong_slow",
)
PULL_UP_MODEL = "sky130_fd_pr__pfet_g5v0d10v5"
EXPECTED_DEVICES = 2

LENGTH = re.compile(r"(^|[\s+])([lL]\s*=\s*)((?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?)([a-zA-Z]*)(?=\s|$)")


def fail(message):
    print("output_pmos_length_doubled: " + message, file=sys.stderr)
    sys.exit(1)


def doubled(number, suffix):
    value = float(number) * 2
    return "%.12g%s" % (value, suffix)


path = sys.argv[1]

# Read bytes unchanged
with open(path, "rb") as source:
    lines = source.read().decode("latin-1").splitlines(keepends=True)

# Group cards with their continuation lines
cards = []
for index, line in enumerate(lines):
    text = line.lstrip()
    if not text.strip() or text.startswith("*"):
        continue
    if text.startswith("+") and cards:
        cards[-1].append(index)
    else:
        cards.append([index])

# Find pull-up devices
cell = None
targets = []
for card in cards:
    words = lines[card[0]].split()
    keyword = words[0].lower()
    if keyword == ".subckt" and len(words) > 1:
        cell = words[1].lower()
        continue
    if keyword == ".ends":
        cell = None
        continue
    if cell not in PULL_UP_CELLS or keyword[0] not in "xm":
        continue
    card_words = " ".join(lines[i].lstrip().lstrip("+") for i in card).split()
    if PULL_UP_MODEL in (word.lower() for word in card_words):
        targets.append((cell, words[0], card))

# Check the count
if not targets:
    fail("no %s device in %s" % (PULL_UP_MODEL, ", ".join(PULL_UP_CELLS)))
if len(targets) != EXPECTED_DEVICES:
    found = ", ".join("%s/%s" % (cell, name) for cell, name, _ in targets)
    fail("expected %d pull-up devices, found %d (%s)" % (EXPECTED_DEVICES, len(targets), found))

# Double L on each device card
changes = []
for cell, name, card in targets:
    hits = [(i, match) for i in card for match in LENGTH.finditer(lines[i].rstrip("\r\n"))]
    if len(hits) != 1:
        fail("%s/%s has %d plain L values, expected 1" % (cell, name, len(hits)))
    index, match = hits[0]
    old = match.group(3) + match.group(4)
    new = doubled(match.group(3), match.group(4))
    line = lines[index]
    lines[index] = line[:match.start(3)] + new + line[match.end(4):]
    changes.append((index + 1, cell, name, old, new))

# Write in place, keeping the file mode
temporary = path + ".fault"
with open(temporary, "wb") as target:
    target.write("".join(lines).encode("latin-1"))
shutil.copymode(path, temporary)
os.replace(temporary, path)

# Report the edit
for number, cell, name, old, new in changes:
    print("output_pmos_length_doubled: line %d %s %s L %s -> %s" % (number, cell, name, old, new))
print("output_pmos_length_doubled: doubled L on %d devices" % len(changes))
PYTHON
