"""Tests of bench parts that copy a device of the core"""
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def sizes(path, instance):
    for line in (ROOT / path).read_text().splitlines():
        if line.split()[:1] == [instance]:
            return re.findall(r"\b(?:w|l|ng|m)=\S+", line)
    raise AssertionError(f"{instance} not found in {path}")


def test_vtop_source_copy_has_the_core_size():
    assert sizes("benches/law.sp", "xvtopsource") == sizes("cells/agc_core.spice", "xmvp")
