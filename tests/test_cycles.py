"""The cycle counts that cal and chan use to find the first vote match the logic builds they run."""

import re
from pathlib import Path

from boctrim import cal, chan

ROOT = Path(__file__).resolve().parents[1]


def rtl_default(name):
    found = re.search(rf"parameter int {name} = (\d+)", (ROOT / "rtl/trim_sar.sv").read_text())
    assert found, f"{name} has no default in rtl/trim_sar.sv"
    return int(found.group(1))


def make_rule(target):
    text = (ROOT / "Makefile").read_text()
    start = text.index(f"/{target}:")
    return text[start:text.index("\n\n", start)]


def make_override(rule, name):
    found = re.search(rf"-P trim_sar_cosim\.{name}=(\d+)", rule)
    return int(found.group(1)) if found else None


def test_cal_cycles_match_the_short_build():
    rule = make_rule("trim_sar_short.vvp")
    assert make_override(rule, "WAIT_START") == cal.WAIT_START_CYCLES
    assert make_override(rule, "VOTE_CYCLES") == cal.VOTE_CYCLES
    assert make_override(rule, "BIT_WAIT") is None
    assert rtl_default("BIT_WAIT") == cal.BIT_WAIT_CYCLES


def test_chan_cycles_match_the_full_build():
    rule = make_rule("trim_sar_full.vvp")
    assert "-P " not in rule
    assert rtl_default("WAIT_START") == chan.WAIT_START_CYCLES
    assert rtl_default("BIT_WAIT") == chan.BIT_WAIT_CYCLES


def test_a_missing_parameter_fails():
    try:
        rtl_default("NO_SUCH_PARAMETER")
    except AssertionError:
        return
    raise AssertionError("a missing RTL parameter was not reported")
