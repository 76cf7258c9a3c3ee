#!/usr/bin/env python3
# Independent Liberty reader

"""Reads every Liberty that Vetrace wrote with the liberty-parser package and holds what it finds to the
contents file that Vetrace wrote beside each library (PAD.contents.tsv beside PAD.lib).

    liberty_reader.py                 every *.lib under build/lib, build/measured and build/library
    liberty_reader.py LIBRARY ...     the named libraries

It compares cells, pg_pins, pins, buses and their bits with their directions, every arc of PAD with its
timing_type, timing_sense and `when`, and every table with the lengths of its indexes. It exits 1 when a
library does not parse, a contents file is missing or garbled, a table's values do not fill its indexes, or
any row is missing on either side, and when it finds no library at all.
"""

import collections
import pathlib
import sys

from liberty.parser import parse_liberty

SEARCHED = ("build/lib", "build/measured", "build/library")
TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
FIELDS = {"library": 1, "cell": 1, "pg_pin": 3, "pin": 3, "bus": 4, "bus_bit": 4, "arc": 6, "table": 8}


class ReadError(Exception):
    pass


def text(value):
    """The text of a parsed value, quoted strings without their quotes."""
    return value.value if hasattr(value, "value") else str(value)


def attribute(group, name):
    value = group[name]
    if value is None:
        raise ReadError(f"{group.group_name} ({text(group.args[0]) if group.args else ''}) has no {name}")
    return text(value)


def index_length(table, name):
    """Length of an index, 0 for an index that the table lacks."""
    if table[name] is None:
        return 0
    return table.get_array(name).size


def library_rows(library):
    """Rows of the same shape as the contents file, from the parsed library."""
    rows = [("library", text(library.args[0]))]
    for cell in library.get_groups("cell"):
        name = text(cell.args[0])
        rows.append(("cell", name))
        for pg_pin in cell.get_groups("pg_pin"):
            rows.append(("pg_pin", name, text(pg_pin.args[0]), attribute(pg_pin, "pg_type")))
        for pin in cell.get_groups("pin"):
            rows.append(("pin", name, text(pin.args[0]), attribute(pin, "direction")))
        for bus in cell.get_groups("bus"):
            bits = bus.get_groups("pin")
            bus_name = text(bus.args[0])
            rows.append(("bus", name, bus_name, attribute(bus, "direction"), str(len(bits))))
            for bit in bits:
                rows.append(("bus_bit", name, bus_name, text(bit.args[0]), attribute(bit, "direction")))

        # arcs and tables of every pin
        for pin in cell.get_groups("pin"):
            pin_name = text(pin.args[0])
            for timing in pin.get_groups("timing"):
                related = attribute(timing, "related_pin")
                kind = attribute(timing, "timing_type")
                when = attribute(timing, "when")
                rows.append(("arc", name, pin_name, related, kind, attribute(timing, "timing_sense"), when))
                for table in timing.groups:
                    if table.group_name not in TABLES:
                        continue
                    rows_count = index_length(table, "index_1")
                    columns = index_length(table, "index_2")
                    values = table.get_array("values").size
                    if values != rows_count * max(columns, 1):
                        raise ReadError(f"{name} {pin_name}<-{related} {kind} {table.group_name}: {values} values "
                                        f"for indexes of {rows_count} and {columns}")
                    rows.append(("table", name, pin_name, related, kind, when, table.group_name, str(rows_count),
                                 str(columns)))
    return rows


def contents_rows(path):
    """Rows of a contents file; a comment line starts with #, every other row has its kind's field count."""
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if line.startswith("#"):
            continue
        fields = tuple(line.split("\t"))
        if fields[0] not in FIELDS or len(fields) != FIELDS[fields[0]] + 1:
            raise ReadError(f"{path}:{number}: garbled contents row: {line[:80]}")
        rows.append(fields)
    if not rows:
        raise ReadError(f"{path}: no contents row")
    return rows


def compare(library_path):
    """Failures of one library against its contents file, empty on a pass."""
    path = pathlib.Path(library_path)
    if not path.name.endswith(".lib"):
        return [f"{path}: a library's name must end in .lib"]
    contents = path.with_name(path.name[: -len(".lib")] + ".contents.tsv")
    if not contents.is_file():
        return [f"{path}: no contents file {contents.name} beside it"]
    try:
        written = collections.Counter(contents_rows(contents))
        library = parse_liberty(path.read_text())
        found = collections.Counter(library_rows(library))
    except ReadError as error:
        return [str(error)]
    except Exception as error:  # the parser's own errors have no common base class
        return [f"{path}: liberty-parser could not read it: {type(error).__name__}: {str(error)[:300]}"]

    failures = []
    for row, count in sorted((written - found).items()):
        failures.append(f"{path}: written but not found ({count}): " + " | ".join(row))
    for row, count in sorted((found - written).items()):
        failures.append(f"{path}: found but not written ({count}): " + " | ".join(row))
    if not failures:
        kinds = collections.Counter(row[0] for row in found.elements())
        print(f"liberty_reader: {path}: {kinds['cell']} cell, {kinds['pin']} pins, {kinds['bus']} bus, "
              f"{kinds['bus_bit']} bus bits, {kinds['pg_pin']} pg_pins, {kinds['arc']} arcs, "
              f"{kinds['table']} tables, as written")
    return failures


def main(arguments):
    libraries = arguments or sorted(str(p) for folder in SEARCHED for p in pathlib.Path(folder).rglob("*.lib"))
    if not libraries:
        print("liberty_reader: FAIL, no written library under " + ", ".join(SEARCHED))
        return 1
    failed = 0
    for library in libraries:
        print(f"liberty_reader: reading {library}", flush=True)
        failures = compare(library)
        for failure in failures:
            print("liberty_reader: FAILED: " + failure)
        failed += bool(failures)
    print(f"liberty_reader: {len(libraries) - failed} passed, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
