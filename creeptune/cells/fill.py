"""Fill cells: rails, bias tracks, NWell and pSD only."""
from __future__ import annotations

from ..sticks import Stick


def stick(cell) -> Stick:
    return Stick(cell.name, [], [], pins=[], sites=cell.sites)
