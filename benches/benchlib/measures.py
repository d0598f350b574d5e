# ------------------------------------------------------------------
# measures.py  small measurements shared by the command benches
# ------------------------------------------------------------------
import math


class MeasureError(Exception):
    """The samples can't give the figure."""


def change_pct(currents, supplies, low, high, tolerance=0.01):
    """Spread of a current over a supply sweep, in % of its smallest value.

    The sweep must reach both ends of the range (within tolerance volts), so a supply that
    never rose can't read as a flat current.
    """
    if len(currents) != len(supplies) or len(currents) < 2:
        raise MeasureError(f"{len(currents)} currents for {len(supplies)} supplies")
    if not all(map(math.isfinite, [*currents, *supplies])):
        raise MeasureError("a sample is not finite")
    if min(supplies) > low + tolerance or max(supplies) < high - tolerance:
        raise MeasureError(f"the supply ran {min(supplies):.3f} to {max(supplies):.3f} V, not {low} to {high} V")
    if min(currents) <= 0:
        raise MeasureError(f"the current falls to {min(currents):.3g} A")
    return (max(currents) - min(currents)) / min(currents) * 100


def headroom_mv(devices):
    """Least |Vds| - |Vds,sat| over (name, vds, vdsat) triples, in mV, with the device that sets it."""
    if not devices:
        raise MeasureError("no device")
    margins = []
    for name, vds, vdsat in devices:
        if not (math.isfinite(vds) and math.isfinite(vdsat)):
            raise MeasureError(f"{name} has no operating point")
        margins.append(((abs(vds) - abs(vdsat)) * 1e3, name))
    return min(margins)


def drift_pct(gmr_by_temp, reference=27):
    """Largest change of gm*R from its value at the reference temperature, in %."""
    if reference not in gmr_by_temp or len(gmr_by_temp) < 2:
        raise MeasureError(f"no value at {reference} C and another temperature")
    if not all(math.isfinite(value) and value > 0 for value in gmr_by_temp.values()):
        raise MeasureError("a gm*R is not a finite positive number")
    base = gmr_by_temp[reference]
    return max(abs(value / base - 1) * 100 for value in gmr_by_temp.values())
