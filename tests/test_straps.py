import math
import re

import pytest

from katrf import straps
from katrf.straps import SizingError

# layer, current at the limit, width, current just past it, next width
SMALLEST = [
    ("Metal1", 0.36, 0.16, 0.361, 0.37),
    ("Metal2", 0.6, 0.2, 0.601, 0.31),  # 0.601 mA / 2 mA/um = 0.3005 um
    ("Metal3", 0.6, 0.2, 0.601, 0.31),
    ("Metal4", 0.6, 0.2, 0.601, 0.31),
    ("Metal5", 0.6, 0.2, 0.601, 0.31),
    ("TopMetal1", 24.6, 1.64, 24.61, 1.65),  # 15 mA/um x 1.64 um
    ("TopMetal2", 32.0, 2.0, 32.01, 2.01),  # 16 mA/um x 2 um
]
DENSITY = [
    ("Metal1", 2.0, 2.0, 2.001, 2.01),
    ("Metal2", 4.0, 2.0, 4.001, 2.01),
    ("Metal3", 4.0, 2.0, 4.001, 2.01),
    ("Metal4", 4.0, 2.0, 4.001, 2.01),
    ("Metal5", 4.0, 2.0, 4.001, 2.01),
    ("TopMetal1", 45.0, 3.0, 45.01, 3.01),
    ("TopMetal2", 48.0, 3.0, 48.01, 3.01),
]

# cut, limit per cut, current just past it
CUTS = [
    ("Cont", 0.3, 0.301),
    ("Via1", 0.4, 0.401),
    ("Via2", 0.4, 0.401),
    ("Via3", 0.4, 0.401),
    ("Via4", 0.4, 0.401),
    ("TopVia1", 1.4, 1.401),
    ("TopVia2", 10.0, 10.01),
]

LOWER = ["Metal1", "Metal2", "Metal3"]
BUS = ["Metal4", "Metal5", "TopMetal1"]

GARBLED = [None, -0.001, math.nan, math.inf, -math.inf, "1.0", True]


# single layers

@pytest.mark.parametrize("layer, at, width, past, wider", SMALLEST + DENSITY)
def test_width_at_and_past_limit(layer, at, width, past, wider):
    assert straps.single_width("net", at, layer, 100) == pytest.approx(width)
    assert straps.single_width("net", past, layer, 100) == pytest.approx(wider)


@pytest.mark.parametrize("layer, at, width, past, wider", DENSITY)
def test_width_past_given_maximum(layer, at, width, past, wider):
    assert straps.single_width("outp", at, layer, width) == pytest.approx(width)
    with pytest.raises(SizingError) as error:
        straps.single_width("outp", past, layer, width)
    message = str(error.value)
    assert "outp" in message and f"{past:g} mA" in message and layer in message


def test_narrow_line_limit():
    metal1 = straps.METALS["Metal1"]
    assert metal1.capacity(0.16) == pytest.approx(0.36)
    assert metal1.capacity(0.36) == pytest.approx(0.36)
    assert metal1.capacity(0.37) == pytest.approx(0.37)
    with pytest.raises(SizingError, match="Metal1"):
        metal1.capacity(0.15)

    metal2 = straps.METALS["Metal2"]
    assert metal2.capacity(0.2) == pytest.approx(0.6)
    assert metal2.capacity(0.3) == pytest.approx(0.6)
    assert metal2.capacity(0.31) == pytest.approx(0.62)


def test_zero_current_gets_minimum_width():
    assert straps.single_width("net", 0.0, "Metal1", 1) == pytest.approx(0.16)
    assert straps.single_width("net", 0, "TopMetal2", 3) == pytest.approx(2.0)


# cuts

@pytest.mark.parametrize("cut, limit, past", CUTS)
def test_cut_count_at_and_past_limit(cut, limit, past):
    assert straps.cut_count("net", limit, cut) == 1
    assert straps.cut_count("net", past, cut) == 2
    assert straps.cut_count("net", 3 * limit, cut) == 3


@pytest.mark.parametrize("cut, limit, past", CUTS)
def test_cut_count_past_room(cut, limit, past):
    assert straps.cut_count("vss", limit, cut, room=1) == 1
    with pytest.raises(SizingError) as error:
        straps.cut_count("vss", past, cut, room=1)
    message = str(error.value)
    assert "vss" in message and f"{past:g} mA" in message and cut in message


# stacked layers

def test_shares_by_hand():
    # 1/110 : 1/88 : 1/88 = 4 : 5 : 5
    assert straps.shares(LOWER) == pytest.approx([4 / 14, 5 / 14, 5 / 14])
    # 1/88 : 1/88 : 1/18 = 18 : 18 : 88
    assert straps.shares(BUS) == pytest.approx([18 / 124, 18 / 124, 88 / 124])


def test_stack_width_by_hand():
    # Metal1 takes 7 x 4/14 = 2 mA, Metal2 and Metal3 2.5 mA each, needing 1.25 um
    assert straps.stack_width("net", 7.0, LOWER, 10) == pytest.approx(2.0)
    assert straps.stack_width("net", 7.01, LOWER, 10) == pytest.approx(2.01)
    assert straps.stack_width("net", 7.0, LOWER[::-1], 10) == pytest.approx(2.0)
    with pytest.raises(SizingError, match="7.01 mA.*Metal1"):
        straps.stack_width("net", 7.01, LOWER, 2.0)


def test_stack_width_led_by_middle_layer():
    # Metal4 takes 31 x 18/124 = 4.5 mA (2.25 um), TopMetal1 22 mA (1.47 um)
    assert straps.stack_width("net", 31.0, BUS, 10) == pytest.approx(2.25)
    with pytest.raises(SizingError, match="31 mA.*Metal4"):
        straps.stack_width("net", 31.0, BUS, 2.2)


# stack, current, given maximum, width needed, layer that needs it
WORST = [
    # Metal1 takes 9 x 4/9 = 4 mA (4 um), Metal2 5 mA (2.5 um)
    (["Metal1", "Metal2"], 9.0, 3.0, 4.0, "Metal1"),
    # Metal2 takes 106 x 18/106 = 18 mA (9 um), TopMetal1 88 mA (5.87 um)
    (["Metal2", "TopMetal1"], 106.0, 5.0, 9.0, "Metal2"),
    # the current needs 0.09 um of Metal2, but TopMetal1 is never under 1.64 um
    (["Metal2", "TopMetal1"], 1.0, 1.0, 1.64, "TopMetal1"),
    # 0.3 mA fits both at their least widths, 0.16 um of Metal1 and 0.2 um of Metal2
    (["Metal1", "Metal2"], 0.3, 0.18, 0.2, "Metal2"),
]


def named(error):
    found = re.search(r"needs (\S+) um of (\S+) in a stack of ", str(error.value))
    assert found, str(error.value)
    return float(found.group(1)), found.group(2)


@pytest.mark.parametrize("order", ["as listed", "reversed"])
@pytest.mark.parametrize("layers, current, limit, width, worst", WORST)
def test_stack_error_names_worst_layer(layers, current, limit, width, worst, order):
    stack = layers if order == "as listed" else layers[::-1]
    assert straps.stack_width("net", current, stack, 100) == pytest.approx(width)
    with pytest.raises(SizingError) as error:
        straps.stack_width("net", current, stack, limit)
    assert named(error) == (pytest.approx(width), worst)


def test_stack_minimum_width():
    assert straps.stack_width("net", 1.0, BUS, 10) == pytest.approx(1.64)
    assert straps.stack_width("net", 0.1, LOWER, 10, min_width_um=0.6) == pytest.approx(0.6)
    assert straps.stack_width("net", 0.1, LOWER, 10, min_width_um=0.601) == pytest.approx(0.61)


# several nets

@pytest.mark.parametrize("currents", [{"outp": 1.0, "vss": 2.5}, {"vss": 2.5, "outp": 1.0}])
def test_largest_either_order(currents):
    assert straps.largest(currents) == ("vss", 2.5)
    assert straps.shared_width(currents, ["Metal1"], 10) == pytest.approx(2.5)


@pytest.mark.parametrize("currents", [{"outp": 3.0, "vss": 0.5}, {"vss": 0.5, "outp": 3.0}])
def test_shared_width_error_names_largest(currents):
    with pytest.raises(SizingError, match="outp: 3 mA.*Metal1"):
        straps.shared_width(currents, ["Metal1"], 2.0)


# missing and garbled input

@pytest.mark.parametrize("value", GARBLED)
def test_garbled_current(value):
    with pytest.raises(SizingError, match="gatep"):
        straps.single_width("gatep", value, "Metal1", 10)
    with pytest.raises(SizingError, match="gatep"):
        straps.cut_count("gatep", value, "Via1")
    with pytest.raises(SizingError, match="gatep"):
        straps.largest({"other": 1.0, "gatep": value})


@pytest.mark.parametrize("net", ["", None, 5])
def test_missing_net_name(net):
    with pytest.raises(SizingError):
        straps.single_width(net, 1.0, "Metal1", 10)
    with pytest.raises(SizingError):
        straps.cut_count(net, 1.0, "Via1")
    with pytest.raises(SizingError):
        straps.largest({net: 1.0})


@pytest.mark.parametrize("currents", [{}, None])
def test_no_currents(currents):
    with pytest.raises(SizingError):
        straps.largest(currents)
    with pytest.raises(SizingError):
        straps.shared_width(currents, ["Metal1"], 10)


def test_unknown_layer_or_cut():
    with pytest.raises(SizingError, match="Metal9"):
        straps.single_width("net", 1.0, "Metal9", 10)
    with pytest.raises(SizingError, match="Metal9"):
        straps.shares(["Metal1", "Metal9"])
    with pytest.raises(SizingError):
        straps.stack_width("net", 1.0, [], 10)
    with pytest.raises(SizingError, match="Via9"):
        straps.cut_count("net", 1.0, "Via9")


@pytest.mark.parametrize("limit", [
    math.nan,
    None,
])
def test_garbled_maximum_width(limit):
    with pytest.raises(SizingError):
        straps.single_width("net", 1000.0, "Metal1", limit)
