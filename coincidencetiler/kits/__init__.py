from coincidencetiler.kits.base import Kit, KitError, Rule


def names():
    return ("sky130", "sg13g2")


def load(name):
    if name == "sky130":
        from coincidencetiler.kits.sky130 import KIT
        return KIT
    if name == "sg13g2":
        from coincidencetiler.kits.sg13g2 import KIT
        return KIT
    raise KitError(f"unknown kit {name!r}; known kits: {', '.join(names())}")


__all__ = ["Kit", "KitError", "Rule", "load", "names"]
