import klayout.db as db

from coincidencetiler.devices import generator
from coincidencetiler.record import placed_box


def shapes(record):
    """Every drawn shape of the record, as (layer name, Box), from its devices, wires and vias."""
    drawn = []
    for device in record.devices:
        device_shapes, _, _ = generator(device.kind).layout(record.kit, device.params)
        drawn += [(layer, placed_box(device, box)) for layer, box in device_shapes]
    drawn += [(wire.layer, wire.box) for wire in record.wires]
    for via in record.vias:
        drawn += record.via_pads(via)
    return drawn


def off_grid(record):
    """The first drawn shape or pin with a vertex off the kit's manufacturing grid, as a message, or None."""
    grid = record.kit.grid
    drawn = shapes(record) + [(f"{pin.layer} pin {pin.net}", pin.box) for pin in record.pins]
    for layer, box in drawn:
        if any(value % grid for value in (box.x0, box.y0, box.x1, box.y1)):
            return (f"{record.cell}: {layer} box {box.x0} {box.y0} {box.x1} {box.y1} nm has a vertex off the "
                    f"{grid} nm grid of kit {record.kit.name}")
    return None


def layout(record):
    kit = record.kit
    problem = off_grid(record)
    if problem:
        raise ValueError(problem)
    out = db.Layout()
    out.dbu = kit.dbu
    top = out.create_cell(record.cell)
    indexes = {}

    def index(name):
        if name not in indexes:
            indexes[name] = out.layer(*kit.layer(name))
        return indexes[name]

    regions = {}
    for layer, box in shapes(record):
        regions.setdefault(layer, db.Region()).insert(db.Box(box.x0, box.y0, box.x1, box.y1))
    for layer, region in regions.items():
        top.shapes(index(layer)).insert(region.merged())

    for pin in record.pins:
        box = db.Box(pin.box.x0, pin.box.y0, pin.box.x1, pin.box.y1)
        top.shapes(index(f"{pin.layer}.pin")).insert(box)
        top.shapes(index(f"{pin.layer}.label")).insert(db.Text(pin.net, db.Trans(box.center())))
    return out


def write(record, path):
    layout(record).write(str(path))
