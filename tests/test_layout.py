import klayout.db as db
import pytest

from mostrix.layout import Canvas, LayoutError, accepted_draws, take_pins


def test_take_pins_returns_and_removes_every_pin(kit):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("cell")
    canvas = Canvas(kit, layout, cell)
    canvas.rect("met1", 0, 0, 2, 1)
    canvas.pin("met1", "a", 0, 0, 1, 1)
    canvas.pin("met3", "b", 0, 2, 3, 3)
    pins = take_pins(kit, cell)
    assert pins == {"a": ("met1", db.DBox(0, 0, 1, 1)), "b": ("met3", db.DBox(0, 2, 3, 3))}
    assert cell.dbbox_per_layer(layout.layer(*kit.layer("met1_pin"))).empty()
    assert not any(shape.is_text() for index in layout.layer_indexes() for shape in cell.shapes(index).each())
    assert not cell.dbbox_per_layer(layout.layer(*kit.layer("met1"))).empty()


def test_take_pins_refuses_a_label_off_its_pin(kit):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("cell")
    canvas = Canvas(kit, layout, cell)
    canvas.rect("met1_pin", 0, 0, 1, 1)
    cell.shapes(canvas.index("met1_label")).insert(db.DText("a", db.DTrans(5.0, 5.0)))
    with pytest.raises(LayoutError, match="label a of cell is on no met1 pin shape"):
        take_pins(kit, cell)


def test_accepted_draws_count_the_refusals():
    draws = iter([1, 5, 2, 7, 3])

    def check(size):
        if size > 4:
            raise LayoutError(f"{size} is past 4")

    assert accepted_draws(3, lambda: next(draws), check) == ([1, 2, 3], 2)

    # any other error is not a refusal
    with pytest.raises(ZeroDivisionError):
        accepted_draws(1, lambda: 0, lambda size: 1 / size)
