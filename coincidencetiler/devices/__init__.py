from coincidencetiler.devices import mim, mos
from coincidencetiler.record import GENERATORS, generator

GENERATORS.update({"nfet": mos.NFET, "pfet": mos.PFET, "mim": mim})
