from dataclasses import dataclass, field, replace

from coincidencetiler.geometry import Box, centred, pad_enclosure

HALVES = ("signal", "reference", "")

# device generators by kind, entered by coincidencetiler.devices as it loads, so that the record imports nothing
# above the geometry
GENERATORS = {}


def generator(kind):
    if kind not in GENERATORS:
        raise ValueError(f"no generator for device kind {kind}")
    return GENERATORS[kind]


@dataclass(frozen=True)
class Device:
    name: str
    kind: str
    params: dict
    nets: dict
    x: int
    y: int
    mirror: bool = False
    half: str = ""
    # the generator's terminals and outline at the origin, kept from the placement
    terminals: dict = field(default_factory=dict, compare=False, repr=False)
    outline: Box = field(default=None, compare=False, repr=False)


@dataclass(frozen=True)
class Wire:
    net: str
    layer: str
    box: Box
    half: str = ""


@dataclass(frozen=True)
class Via:
    net: str
    cut: str
    x: int
    y: int
    half: str = ""
    # a bare cut draws no pads; the wires around it enclose it
    bare: bool = False


@dataclass(frozen=True)
class Pin:
    net: str
    layer: str
    box: Box


@dataclass(frozen=True)
class Zone:
    """The band about the axis that nets may cross, with the nets that cross it."""
    x0: int
    x1: int
    nets: tuple


@dataclass
class Record:
    cell: str
    kit: object
    ports: list
    params: dict = field(default_factory=dict)
    devices: list = field(default_factory=list)
    wires: list = field(default_factory=list)
    vias: list = field(default_factory=list)
    pins: list = field(default_factory=list)
    zone: Zone = None
    axis: int = 0

    def device(self, name, kind, params, nets, x, y, mirror=False, half=""):
        module = generator(kind)
        missing = set(module.TERMINALS) - set(nets)
        if missing:
            raise ValueError(f"device {name} leaves {', '.join(sorted(missing))} unconnected")
        if any(d.name == name for d in self.devices):
            raise ValueError(f"device {name} is placed twice")
        _, terminals, outline = module.layout(self.kit, params)
        placed = Device(name, kind, dict(params), dict(nets), x, y, mirror, half, dict(terminals), outline)
        self.devices.append(placed)
        return placed

    def wire(self, net, layer, box, half=""):
        self.wires.append(Wire(net, layer, box, half))
        return box

    def via(self, net, cut, x, y, half="", bare=False):
        self.vias.append(Via(net, cut, x, y, half, bare))

    def stack_cuts(self, lower, upper):
        metals = self.kit.metals
        start, stop = metals.index(lower), metals.index(upper)
        return [cut for cut, below, above in self.kit.vias()
                if start <= metals.index(below) and metals.index(above) <= stop]

    def stack(self, net, lower, upper, x, y, half=""):
        """Vias from metal lower up to metal upper, all centred on x, y."""
        for cut in self.stack_cuts(lower, upper):
            self.via(net, cut, x, y, half)

    def stack_pad_half(self, lower, upper):
        """Half the side of the largest pad that a stack from lower to upper draws."""
        return max(self.pad_half(cut, layer) for cut in self.stack_cuts(lower, upper)
                   for layer, _ in self.via_pads(Via("", cut, 0, 0))[1:])

    def pin(self, net, layer, box):
        if net not in self.ports:
            raise ValueError(f"pin {net} is not a port of {self.cell}")
        self.pins.append(Pin(net, layer, box))

    def terminal(self, device, name):
        """Where a placed device's terminal lies, in the cell's coordinates."""
        return placed_box(device, device.terminals[name])

    def outline(self, device):
        return placed_box(device, device.outline)

    def via_pads(self, via):
        """The metal that a via draws, as (layer, Box), cut first."""
        below, above = next((low, high) for cut, low, high in self.kit.vias() if cut == via.cut)
        size = self.kit.nm(f"{via.cut}.size")
        cut = centred(via.x, via.y, size, size)
        if via.bare:
            return [(via.cut, cut)]
        if below == "local":
            low = pad_enclosure(self.kit, size, None, "local")
            high = pad_enclosure(self.kit, size, "metal1.contact_end", above)
        else:
            low = pad_enclosure(self.kit, size, f"{via.cut}.below_end", below)
            high = pad_enclosure(self.kit, size, f"{via.cut}.above_end", above)
        return [(via.cut, cut), (below, cut.grown(*low)), (above, cut.grown(*high))]

    def pad_half(self, cut, layer):
        """Half the side of the pad that a via of kind cut draws on layer."""
        pads = dict(self.via_pads(Via("", cut, 0, 0)))
        return pads[layer].x1

    def mirror_half(self, rename, half="reference"):
        """Add the mirror image about the axis of every signal-half item, with nets renamed."""
        def net(name):
            return rename.get(name, name)

        for d in [d for d in self.devices if d.half == "signal"]:
            self.devices.append(replace(d, name=rename_device(d.name), nets={k: net(v) for k, v in d.nets.items()},
                                        x=2 * self.axis - d.x, mirror=not d.mirror, half=half))
        for w in [w for w in self.wires if w.half == "signal"]:
            self.wires.append(Wire(net(w.net), w.layer, w.box.mirrored(self.axis), half))
        for v in [v for v in self.vias if v.half == "signal"]:
            self.vias.append(Via(net(v.net), v.cut, 2 * self.axis - v.x, v.y, half, v.bare))

    def nets(self):
        found = set()
        for d in self.devices:
            found.update(d.nets.values())
        return found


def rename_device(name):
    if name.startswith("S"):
        return "R" + name[1:]
    raise ValueError(f"signal device {name} does not start with S")


def placed_box(device, box):
    if device.mirror:
        box = box.mirrored(0)
    return box.moved(device.x, device.y)
