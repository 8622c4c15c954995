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


def test_ictl_input_copies_have_the_core_size():
    copies = [("benches/integrator.sp", "xcorediode", "xcorecascode")]
    copies += [("benches/integrator_copies.inc", f"xctl{state}_diode", f"xctl{state}_cascode")
               for state in ("run", "top", "bottom")]
    for bench, diode, cascode in copies:
        print(f"checking {diode} and {cascode} in {bench}")
        assert sizes(bench, diode) == sizes("cells/agc_core.spice", "xmdctl")
        assert sizes(bench, cascode) == sizes("cells/agc_core.spice", "xmdcctl")
