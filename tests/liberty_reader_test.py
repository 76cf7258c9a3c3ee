#!/usr/bin/env python3
# Independent Liberty reader tests

"""Runs tests/liberty_reader.py on the committed sample of the released library and on copies of it that are
garbled or differ from the contents file in one item. Every copy but the untouched sample must fail."""

import contextlib
import io
import os
import pathlib
import shutil
import sys
import tempfile
import unittest

TESTS = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(TESTS))
import liberty_reader  # noqa: E402

SAMPLE = TESTS.parent / "lib" / "tt_tt_025C_1v80_3v30" / "sky130_fd_io__top_gpiov2.lib"
CONTENTS = SAMPLE.with_name("sky130_fd_io__top_gpiov2.contents.tsv")


def replaced(text, old, new):
    """Text with the first `old` replaced; the case must hold it."""
    if old not in text:
        raise AssertionError(f"the case holds no {old!r}")
    return text.replace(old, new, 1)


class LibertyReaderTest(unittest.TestCase):
    def setUp(self):
        self.folder = pathlib.Path(tempfile.mkdtemp(prefix="liberty_reader_"))
        self.library = self.folder / SAMPLE.name
        self.contents = self.folder / CONTENTS.name
        shutil.copy(SAMPLE, self.library)
        shutil.copy(CONTENTS, self.contents)

    def tearDown(self):
        shutil.rmtree(self.folder)

    def failures(self):
        with contextlib.redirect_stdout(io.StringIO()):
            return liberty_reader.compare(str(self.library))

    def edit(self, path, old, new):
        path.write_text(replaced(path.read_text(), old, new))

    def test_sample_reads_as_written(self):
        print("liberty_reader_test: the committed sample against its contents")
        self.assertEqual(self.failures(), [])

    def test_garbled_library_fails(self):
        print("liberty_reader_test: a library cut before its last brace, and one with a stray token")
        text = self.library.read_text()
        self.library.write_text(text[: text.rstrip().rfind("}")])
        self.assertNotEqual(self.failures(), [])
        self.library.write_text(replaced(text, "delay_model : table_lookup;", "delay_model : table_lookup; @@"))
        self.assertNotEqual(self.failures(), [])

    def test_changed_when_fails(self):
        print("liberty_reader_test: a when with one term turned round")
        self.edit(self.library, 'when : "!OE_N & DM[2]', 'when : "OE_N & DM[2]')
        failures = self.failures()
        self.assertTrue(any("written but not found" in f for f in failures), failures)
        self.assertTrue(any("found but not written" in f for f in failures), failures)

    def test_table_row_missing_fails(self):
        print("liberty_reader_test: a table with one values row dropped")
        text = self.library.read_text()
        start = text.find("values ( \\\n")
        row_start = text.find("\n", start) + 1
        row_end = text.find("\n", row_start) + 1
        self.library.write_text(text[:row_start] + text[row_end:])
        failures = self.failures()
        self.assertTrue(any("values" in f for f in failures), failures)

    def test_index_length_fails(self):
        print("liberty_reader_test: an index with one point more and a values row to match")
        text = self.library.read_text()
        at = text.find("        cell_rise (")
        head = text[:at]
        tail = text[at:]
        tail = replaced(tail, 'index_1 ("0.01, 0.75, 1.5");', 'index_1 ("0.01, 0.75, 1.5, 2");')
        row = tail[tail.find('"', tail.find("values ( \\\n")) : tail.find("\n", tail.find("values ( \\\n") + 12)]
        tail = replaced(tail, row, row + "\n            " + row.rstrip(" \\,") + ", \\")
        self.library.write_text(head + tail)
        failures = self.failures()
        self.assertTrue(any("found but not written" in f and "| cell_rise | 4 | 10" in f for f in failures), failures)

    def test_bus_bit_renamed_fails(self):
        print("liberty_reader_test: a bus bit renamed")
        self.edit(self.library, 'pin ("DM[0]")', 'pin ("DM[3]")')
        self.assertNotEqual(self.failures(), [])

    def test_direction_changed_fails(self):
        print("liberty_reader_test: OUT written as an output")
        self.edit(self.library, "pin (OUT) {\n      direction : input;", "pin (OUT) {\n      direction : output;")
        self.assertNotEqual(self.failures(), [])

    def test_extra_arc_in_contents_fails(self):
        print("liberty_reader_test: a contents row that the library lacks")
        with open(self.contents, "a") as out:
            out.write("arc\tsky130_fd_io__top_gpiov2\tPAD\tOE_N\tthree_state_disable\tpositive_unate\tSLOW\n")
        failures = self.failures()
        self.assertTrue(any("written but not found" in f and "three_state_disable" in f for f in failures), failures)

    def test_missing_or_garbled_contents_fails(self):
        print("liberty_reader_test: no contents file, a row of the wrong length, an empty file")
        self.contents.write_text(self.contents.read_text() + "pin\tsky130_fd_io__top_gpiov2\tOUT\n")
        self.assertTrue(any("garbled" in f for f in self.failures()))
        self.contents.write_text("# nothing\n")
        self.assertNotEqual(self.failures(), [])
        self.contents.unlink()
        self.assertTrue(any("no contents file" in f for f in self.failures()))

    def test_no_library_found_fails(self):
        print("liberty_reader_test: a run with no written library")
        here = os.getcwd()
        os.chdir(self.folder)
        try:
            with contextlib.redirect_stdout(io.StringIO()):
                self.assertEqual(liberty_reader.main([]), 1)
        finally:
            os.chdir(here)


if __name__ == "__main__":
    unittest.main(verbosity=2)
