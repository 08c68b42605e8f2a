"""Fill cells fill_1, fill_2, fill_4: rails, the eight power-clock tracks, wells and
implants only, 1, 2 or 4 sites wide, so that a row with its gaps filled still forms its
straps by abutment. No devices, no pins but the rails."""
from ucharge.geometry import template as T
from ucharge.geometry.draw import Canvas
from ucharge.cells.cell import Cell
from ucharge.cells import row

SITES = (1, 2, 4)


def build(sites: int):
    name = f"fill_{sites}"
    width = sites * T.SITE_W
    cv = Canvas(name)
    pins = row.rails(cv, width)
    obs = row.tracks(cv, width)
    row.wells(cv, width)
    return Cell(name, width, T.ROW_H, pins=pins, obs=obs), cv
