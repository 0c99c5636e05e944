"""Device folding."""

from __future__ import annotations

from epilay.generator.euler import Finger


class FoldError(Exception):
    pass


def fingers(width: int, row_max: int, minimum: int = 420, grid: int = 5) -> list[int]:
    for label, value in (("width", width), ("row limit", row_max), ("grid", grid)):
        if not isinstance(value, int) or isinstance(value, bool):
            raise FoldError(f"{label} {value!r} must be a whole number of nm")
    if grid <= 0 or row_max <= 0:
        raise FoldError(f"grid of {grid} nm and row limit of {row_max} nm must be positive")
    for label, value in (("width", width), ("row limit", row_max)):
        if value % grid:
            raise FoldError(f"{label} of {value} nm is off the {grid} nm grid")
    if width < minimum:
        raise FoldError(f"width of {width} nm is below the {minimum} nm minimum")
    if width <= row_max:
        return [width]

    # split into the fewest near-equal grid steps
    steps = width // grid
    count = -(-steps // (row_max // grid))
    small, extra = divmod(steps, count)
    if small * grid < minimum:
        raise FoldError(
            f"width of {width} nm needs {count} fingers of {small * grid} nm or more "
            f"to fit a {row_max} nm row, below the {minimum} nm minimum"
        )
    return [(small + 1) * grid] * extra + [small * grid] * (count - extra)


def fold(device, row_max: int, minimum: int = 420, grid: int = 5) -> list[Finger]:
    # Drop the kit prefix first, so that sky130_fd_pr__pfet_01v8 and pfet_01v8 both land in the P row.
    model = device.model.rsplit("__", 1)[-1]
    row = "p" if model.startswith("pfet") else "n"
    vt = "lvt" if model.endswith("_lvt") else "std"

    try:
        widths = fingers(device.w, row_max, minimum, grid)
    except FoldError as error:
        raise FoldError(f"{device.name}: {error}") from None
    return [
        Finger(f"{device.name}.{index}", device.name, row, vt, device.gate, device.drain, device.source, width)
        for index, width in enumerate(widths)
    ]
