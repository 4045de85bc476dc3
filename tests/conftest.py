import klayout.db as db
import pytest

from ilona import tankres


def draw(path, label_tankp=True):
    """Two stitched buses, one bit with its cut fields and one fixed MIM with its straps."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("ilona_array")

    def layer(name):
        return layout.layer(*tankres.GDS[name])

    def rect(name, x1, y1, x2, y2, mirror=True):
        for sign in ((1, -1) if mirror else (1,)):
            xs = sorted((sign * x1, sign * x2))
            cell.shapes(layer(name)).insert(db.DBox(xs[0], y1, xs[1], y2))

    def text(name, layer_number, x, y):
        cell.shapes(layout.layer(layer_number, 25)).insert(db.DText(name, db.DTrans(x, y)))

    rect("TopMetal2", -34.0, 0.0, -30.5, 100.0)
    rect("TopMetal1", -34.0, 0.0, -30.5, 100.0)
    for y in range(5, 100, 10):
        rect("TopVia2", -32.7, y, -31.8, y + 0.9)
    if label_tankp:
        text("TANKP", 134, -32.25, 99.0)
    text("TANKN", 134, 32.25, 99.0)

    rect("MIM", -29.0, 7.0, -23.0, 13.0)
    rect("TopMetal1", -23.2, 8.4, -4.0, 11.6)
    for y in (9.0, 10.2):
        rect("TopVia1", -5.0, y, -4.58, y + 0.42)
    for cut in ("Via4", "Via3"):
        for x in (-5.0, -4.5):
            for y in (9.5, 10.2):
                rect(cut, x, y, x + 0.19, y + 0.19)
    for y in (9.5, 10.2):
        rect("Via2", -5.0, y, -4.81, y + 0.19)
    text("swp0", 30, -5.0, 10.0)
    text("swn0", 30, 5.0, 10.0)

    rect("MIM", -8.0, 52.0, 8.0, 68.0, mirror=False)
    rect("TopMetal1", -30.5, 58.0, -6.0, 62.0, mirror=False)
    rect("TopMetal1", 9.0, 58.0, 30.5, 62.0, mirror=False)
    rect("TopMetal1", 9.0, 52.0, 10.0, 68.0, mirror=False)
    layout.write(str(path))
    return path


@pytest.fixture
def draw_array():
    return draw


@pytest.fixture
def drawn_array(tmp_path):
    return draw(tmp_path / "array.gds")
