"""Tap cell: substrate tie under VSS and NWell tie under VDD, no devices."""
from __future__ import annotations

from .. import template as T
from ..sticks import Stick


def stick(cell) -> Stick:
    return Stick(cell.name, [], [], pins=[], sites=cell.sites or T.TAP_SITES, ties=True)
