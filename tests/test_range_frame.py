"""The calibration-range frame's copy of the analog top must match cells/tsuba.sp but for its offset."""

from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [
    "Voffset_p out_p core_in_p {range_offset / 2}",
    "Voffset_n core_in_n out_n {range_offset / 2}",
]


def subckt_lines(text, name):
    lines = []
    inside = False
    for line in text.splitlines():
        words = line.split()
        if words[:2] == [".subckt", name]:
            inside = True
            lines.append(" ".join(words[2:]))
        elif inside and words[:1] == [".ends"]:
            return lines
        elif inside and words and not line.startswith("*"):
            lines.append(line.strip())
    raise ValueError(f"no subcircuit {name}")


def copy_matches(top_text, frame_text):
    top = subckt_lines(top_text, "tsuba")
    copy = subckt_lines(frame_text, "tsuba_range")
    sources = [line for line in copy if line.startswith("Voffset")]
    rest = [line.replace("core_in_p core_in_n", "out_p out_n") for line in copy if line not in sources]
    return sources == SOURCES and rest == top


def test_range_top_is_the_analog_top_with_two_sources():
    assert copy_matches((ROOT / "cells/tsuba.sp").read_text(), (ROOT / "benches/range_frame.sp").read_text())


def test_a_changed_wire_load_or_a_swapped_source_fails():
    top = (ROOT / "cells/tsuba.sp").read_text()
    frame = (ROOT / "benches/range_frame.sp").read_text()
    assert not copy_matches(top.replace("Cw_out_p out_p vss 4f", "Cw_out_p out_p vss 5f"), frame)
    assert not copy_matches(top, frame.replace("Voffset_p out_p core_in_p", "Voffset_p core_in_p out_p"))


def test_a_missing_copy_fails():
    with pytest.raises(ValueError):
        copy_matches((ROOT / "cells/tsuba.sp").read_text(), "* empty\n")
