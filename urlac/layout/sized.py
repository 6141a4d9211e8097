# Sized devices of a cell

from .. import sizing
from .draw import LayoutError


def devices_of(cell, path, names):
    """A cell's devices from the sizing, with a fault of the sizing or a missing device as a LayoutError."""
    try:
        devices = sizing.devices(path, cell)
    except sizing.SizingError as error:
        raise LayoutError(f"{cell}: {error}") from None
    if missing := [name for name in names if name not in devices]:
        raise LayoutError(f"{cell}: the sizing has no {', '.join(missing)}")
    return devices


def finger(devices, cell, *names):
    """Finger width and length of devices drawn on one strip."""
    sizes = {(round(devices[name]["w"] / devices[name]["fingers"], 6), devices[name]["l"]) for name in names}
    if len(sizes) > 1:
        raise LayoutError(f"{cell}: {' and '.join(names)} share a strip, so their fingers must be equal")
    width, length = sizes.pop()
    return {"width": width, "length": length}


def single(devices, cell, *names):
    """Finger width and length of devices drawn as one finger each on one strip."""
    if several := [name for name in names if devices[name]["fingers"] != 1]:
        raise LayoutError(f"{cell}: {' and '.join(several)} is drawn as one finger, and the sizing gives more")
    return finger(devices, cell, *names)
