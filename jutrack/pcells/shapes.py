import pya

from jutrack import template as tp


def layer(layout, name):
    number, datatype = tp.LAYERS[name]
    return layout.layer(number, datatype)


def box(cell, name, x1, y1, x2, y2):
    layout = cell.layout()
    cell.shapes(layer(layout, name)).insert(
        pya.Box(tp.dbu(x1), tp.dbu(y1), tp.dbu(x2), tp.dbu(y2)))


def square(cell, name, x, y, size):
    half = size / 2
    box(cell, name, x - half, y - half, x + half, y + half)


def text(cell, name, label, x, y):
    layout = cell.layout()
    cell.shapes(layer(layout, name)).insert(
        pya.Text(label, pya.Trans(tp.dbu(x), tp.dbu(y))))
