from dataclasses import dataclass, field

from jutrack import template as tp

# kit nmos and pmos PCells: contact columns Cnt.c inside the Activ ends and
# Cnt.f from each gate, so neighbouring devices can share an end column
CONT = tp.RULES["Cnt.a"]
INSET = tp.RULES["Cnt.c"]
GATE_SPACE = tp.RULES["Cnt.f"]
END = INSET + CONT + INSET
PITCH = CONT + 2 * GATE_SPACE

# Under END the kit draws square END pads at the contact columns and a channel strip
# centred on them, with each gate Gat.d from its pads.
NARROW_PITCH = END + 2 * tp.RULES["Gat.d"]


@dataclass
class Device:
    kind: str
    w: float
    l: float
    ng: int = 1
    x: float = 0.0
    y: float = 0.0
    apart: bool = False              # own strip, Act.b from the previous device

    @property
    def finger(self):
        return round(self.w / self.ng, 3)

    @property
    def narrow(self):
        # END sums to a hair over 0.3 in floating point, and a 0.3 finger is not narrow
        return round(END - self.finger, 6) > 0

    @property
    def pitch(self):
        return (NARROW_PITCH if self.narrow else PITCH) + self.l

    @property
    def length(self):
        return END + self.ng * self.pitch

    @property
    def contacts(self):
        return [self.x + END / 2 + k * self.pitch for k in range(self.ng + 1)]

    @property
    def gates(self):
        return [c + self.pitch / 2 for c in self.contacts[:-1]]

    @property
    def height(self):
        """Activ height; under END the kit PCell widens the contact ends to END."""
        return max(self.finger, END)

    @property
    def bottom(self):
        """Channel bottom."""
        return self.y + (self.height - self.finger) / 2

    @property
    def top(self):
        return self.bottom + self.finger


@dataclass
class Chain:
    """Devices in one diffusion strip, each sharing its last contact column with the next."""
    kind: str
    x: float
    edge: float                     # Activ bottom (nmos) or top (pmos)
    devices: list = field(default_factory=list)

    def __post_init__(self):
        x = self.x
        for device in self.devices:
            if device.apart and device is not self.devices[0]:
                x += END + tp.RULES["Act.b"]
            device.kind = self.kind
            device.x = x
            device.y = self.edge if self.kind == "nmos" else self.edge - device.height
            x += device.length - END

    @property
    def contacts(self):
        columns = []
        for device in self.devices:
            for c in device.contacts:
                if not columns or abs(columns[-1] - c) > 1e-6:
                    columns.append(c)
        return columns

    @property
    def gates(self):
        return [(g, d) for d in self.devices for g in d.gates]

    @property
    def right(self):
        last = self.devices[-1]
        return last.x + last.length


def chain(kind, x, edge, specs):
    """specs: (w, l, ng) or (w, l, ng, apart) for each device, left to right."""
    devices = []
    for spec in specs:
        w, l, ng = spec[:3]
        devices.append(Device(kind, w, l, ng, apart=len(spec) > 3 and spec[3]))
    return Chain(kind, x, edge, devices)
