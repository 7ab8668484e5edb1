"""Strap and via sizing from the RMS current of a net.

Limits are those of the SG13G2 Process Specification, section 2.15 (11 years at
105 C), with the typical sheet resistances of its section 2.13 to share a
current between stacked layers.
"""

import math
import numbers
from dataclasses import dataclass

GRID_UM = 0.01


class SizingError(ValueError):
    pass


@dataclass(frozen=True)
class Metal:
    name: str
    density_ma_per_um: float
    narrow_limit_ma: float | None
    narrow_max_um: float | None
    min_width_um: float
    sheet_mohm: float

    def capacity(self, width_um):
        if width_um < self.min_width_um - 1e-9:
            raise SizingError(f"{self.name} width {width_um} um is under its {self.min_width_um} um minimum")
        if self.narrow_max_um is not None and width_um <= self.narrow_max_um + 1e-9:
            return self.narrow_limit_ma
        return self.density_ma_per_um * width_um


@dataclass(frozen=True)
class Cut:
    name: str
    limit_ma: float


METALS = {
    "Metal1": Metal("Metal1", 1.0, 0.36, 0.36, 0.16, 110),
    "Metal2": Metal("Metal2", 2.0, 0.6, 0.3, 0.2, 88),
    "Metal3": Metal("Metal3", 2.0, 0.6, 0.3, 0.2, 88),
    "Metal4": Metal("Metal4", 2.0, 0.6, 0.3, 0.2, 88),
    "Metal5": Metal("Metal5", 2.0, 0.6, 0.3, 0.2, 88),
    "TopMetal1": Metal("TopMetal1", 15.0, None, None, 1.64, 18),
    "TopMetal2": Metal("TopMetal2", 16.0, None, None, 2.0, 11),
}

CUTS = {
    "Cont": Cut("Cont", 0.3),
    "Via1": Cut("Via1", 0.4),
    "Via2": Cut("Via2", 0.4),
    "Via3": Cut("Via3", 0.4),
    "Via4": Cut("Via4", 0.4),
    "TopVia1": Cut("TopVia1", 1.4),
    "TopVia2": Cut("TopVia2", 10.0),
}


def _current(net, current_ma):
    if not net or not isinstance(net, str):
        raise SizingError(f"net name {net!r} is missing")
    if isinstance(current_ma, bool) or not isinstance(current_ma, numbers.Real):
        raise SizingError(f"net {net}: current {current_ma!r} is not a number")
    if not math.isfinite(current_ma) or current_ma < 0:
        raise SizingError(f"net {net}: current {current_ma!r} mA is not a finite RMS current")
    return float(current_ma)


def _grid_up(value):
    return math.ceil(value / GRID_UM - 1e-6) * GRID_UM


def shares(layers):
    """Part of a strap's current that each stacked layer of equal width carries."""
    try:
        conductances = [1.0 / METALS[name].sheet_mohm for name in layers]
    except KeyError as error:
        raise SizingError(f"unknown metal {error.args[0]!r}") from None
    if not conductances:
        raise SizingError("no layer given")
    total = sum(conductances)
    return [value / total for value in conductances]


def stack_width(net, current_ma, layers, max_width_um, min_width_um=0.0):
    """Least grid width at which every layer of a stacked strap meets its limit.

    The layers run in parallel at the same width, so each carries the share of
    the current that its sheet conductance gives it.
    """
    current = _current(net, current_ma)
    parts = shares(layers)
    if isinstance(max_width_um, bool) or not isinstance(max_width_um, numbers.Real) \
            or not math.isfinite(max_width_um) or max_width_um <= 0:
        raise SizingError(f"net {net}: maximum width {max_width_um!r} um is not a finite width")
    needs = {}
    for name, part in zip(layers, parts):
        metal = METALS[name]
        load = current * part
        need = _grid_up(max(min_width_um, metal.min_width_um))
        if metal.capacity(need) < load - 1e-12:
            need = max(need, _grid_up(load / metal.density_ma_per_um))
        needs.setdefault(name, need)
    worst = max(needs, key=needs.get)
    width = needs[worst]
    if width > max_width_um + 1e-9:
        raise SizingError(
            f"net {net}: {current:g} mA RMS needs {width:g} um of {worst} "
            f"in a stack of {'+'.join(layers)}, but only {max_width_um:g} um is given"
        )
    for name, part in zip(layers, parts):
        assert METALS[name].capacity(width) >= current * part - 1e-9
    return round(width, 6)


def single_width(net, current_ma, layer, max_width_um):
    return stack_width(net, current_ma, [layer], max_width_um)


def cut_count(net, current_ma, cut, room=None):
    """Least number of contacts or vias in parallel for a current."""
    current = _current(net, current_ma)
    try:
        limit = CUTS[cut].limit_ma
    except KeyError:
        raise SizingError(f"unknown cut layer {cut!r}") from None
    count = max(1, math.ceil(current / limit - 1e-9))
    if room is not None and count > room:
        raise SizingError(
            f"net {net}: {current:g} mA RMS needs {count} cuts of {cut} "
            f"at {limit:g} mA each, but only {room} fit"
        )
    return count


def largest(currents):
    """The net with the largest RMS current, for a strap shared by several nets."""
    if not currents:
        raise SizingError("no net currents given")
    checked = {net: _current(net, value) for net, value in currents.items()}
    return max(checked.items(), key=lambda item: item[1])


def shared_width(currents, layers, max_width_um, min_width_um=0.0):
    """Width for strips that carry any of several nets, sized by the largest."""
    net, current = largest(currents)
    return stack_width(net, current, layers, max_width_um, min_width_um)
