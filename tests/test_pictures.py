"""The README's cell pictures: docs/img/<cell>.png equal a fresh KLayout rendering of the
cell built from source (so they show the layout as it is), each under 150 KB."""
import pytest

from ucharge.views import picture

LIMIT_BYTES = 150 * 1024


@pytest.mark.parametrize("cell", picture.DOC_CELLS)
def test_committed_picture_is_the_cell_as_built(cells, rundir, cell):
    png = picture.render(cells[cell].gds, cell, rundir / f"{cell}.png", cells[cell].width / 1000)
    committed = picture.DOC_DIR / f"{cell}.png"
    assert committed.read_bytes() == png.read_bytes()
    assert 0 < committed.stat().st_size < LIMIT_BYTES
