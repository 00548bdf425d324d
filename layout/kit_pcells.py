"""Registers the kit's PCell library SG13_dev for the layout scripts.

The library writes each preprocessed PCell module under one fixed name in the
temp folder and deletes it again, so two layout runs at once (the fault
builds of one configuration) race on the same file and one of them stops.
Each run therefore gets a temp folder of its own before the import.
"""

import atexit
import shutil
import tempfile

tempfile.tempdir = tempfile.mkdtemp(prefix="pycell_")
atexit.register(shutil.rmtree, tempfile.tempdir, ignore_errors=True)

import sg13g2_pycell_lib  # noqa: E402,F401
