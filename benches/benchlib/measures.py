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


def read_columns(path):
    """Time and value columns of an ngspice wrdata file; a missing, empty or garbled file fails."""
    try:
        rows = [line.split() for line in open(path) if line.strip()]
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from None
    if not rows:
        raise MeasureError(f"{path} is empty")
    try:
        times, values = zip(*((float(row[0]), float(row[1])) for row in rows))
    except (ValueError, IndexError):
        raise MeasureError(f"{path} is not two columns of numbers") from None
    return list(times), list(values)


def settle_time(times, values, tolerance):
    """The last time the value lies outside tolerance (a fraction) of its final value; 0 if never."""
    if len(times) != len(values) or len(times) < 2:
        raise MeasureError(f"{len(times)} times for {len(values)} values")
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise MeasureError("the times do not rise")
    if not all(map(math.isfinite, [*times, *values])):
        raise MeasureError("a sample is not finite")
    final = values[-1]
    if final == 0:
        raise MeasureError("the final value is zero")
    outside = [time for time, value in zip(times, values) if abs(value - final) > tolerance * abs(final)]
    return max(outside, default=0.0)


def trim_figures(main, replica, r_ext=20e3):
    """Span, steps and replica offset of two 32-code strings, R in Ohm by code.

    Steps are in LSB of each string itself, (R(31) - R(0)) / 31; the offset is the mean of
    main - replica in the main string's LSB. reach_pct is how far r_ext lies inside the main
    string's range, in % of r_ext.
    """
    if len(main) != 32 or len(replica) != 32:
        raise MeasureError(f"{len(main)} and {len(replica)} codes, not 32")
    if not all(math.isfinite(value) and value > 0 for value in [*main, *replica]):
        raise MeasureError("a resistance is not a finite positive number")
    lsb_main = (main[31] - main[0]) / 31
    lsb_replica = (replica[31] - replica[0]) / 31
    if lsb_main <= 0 or lsb_replica <= 0:
        raise MeasureError("a string falls from code 0 to code 31")
    steps = [(high - low) / lsb_main for low, high in zip(main, main[1:])]
    steps += [(high - low) / lsb_replica for low, high in zip(replica, replica[1:])]
    span_lo = 100 * (main[0] / r_ext - 1)
    span_hi = 100 * (main[31] / r_ext - 1)
    return {
        "span_lo_pct": span_lo,
        "span_hi_pct": span_hi,
        "step_min_lsb": min(steps),
        "step_max_lsb": max(steps),
        "rep_offset_lsb": sum(m - r for m, r in zip(main, replica)) / 32 / lsb_main,
        "lsb_ohm": lsb_main,
        "r16_ohm": main[16],
        "reach_pct": min(-span_lo, span_hi),
    }


def disturbance(times, values, t_on, t_off, window):
    """Departures of a current from its value just before t_on, in % of that value.

    edge_pct: the largest within window after t_on and after t_off; shift_pct: the change of
    the value just before t_off (settled with the legs on) and at the end (settled off).
    """
    if len(times) != len(values) or len(times) < 2:
        raise MeasureError(f"{len(times)} times for {len(values)} values")
    if not all(map(math.isfinite, [*times, *values])):
        raise MeasureError("a sample is not finite")
    if not (times[0] < t_on < t_off and t_off + window <= times[-1]):
        raise MeasureError(f"the run from {times[0]:g} to {times[-1]:g} s does not hold both edges and their windows")

    def before(moment):
        earlier = [value for time, value in zip(times, values) if time < moment]
        if not earlier:
            raise MeasureError(f"no sample before {moment:g} s")
        return earlier[-1]

    reference = before(t_on)
    if reference == 0:
        raise MeasureError("the current is zero before the legs turn on")
    near = [value for time, value in zip(times, values)
            if t_on <= time <= t_on + window or t_off <= time <= t_off + window]
    edge = max(abs(value / reference - 1) for value in near) * 100
    shift = max(abs(before(t_off) / reference - 1), abs(values[-1] / reference - 1)) * 100
    return {"edge_pct": edge, "shift_pct": shift}


def settle_after(times, values, change, end, tolerance=0.02, still=0.002, still_time=2e-6):
    """Time from a change at 'change' until the value stays within tolerance (a fraction) of its value
    at 'end'. A value whose mean over the last still_time before 'end' moves by more than 'still' (a
    fraction) from its first half to its second has not settled, and reads as infinite; a spike of a
    sample or two (a clock edge on the supply) moves those means little."""
    if len(times) != len(values) or len(times) < 2:
        raise MeasureError(f"{len(times)} times for {len(values)} values")
    if not all(map(math.isfinite, [*times, *values])):
        raise MeasureError("a sample is not finite")
    if not (times[0] <= change < end - still_time and end <= times[-1]):
        raise MeasureError(f"the run from {times[0]:g} to {times[-1]:g} s does not hold {change:g} to {end:g} s")
    window = [(time, value) for time, value in zip(times, values) if change <= time <= end]
    final = window[-1][1]
    if final == 0:
        raise MeasureError("the final value is zero")
    first = [value for time, value in window if end - still_time <= time < end - still_time / 2]
    second = [value for time, value in window if time >= end - still_time / 2]
    if not first or not second:
        raise MeasureError(f"no samples in the last {still_time:g} s before {end:g} s")
    if abs(sum(second) / len(second) - sum(first) / len(first)) > still * abs(final):
        return math.inf
    outside = [time for time, value in window if abs(value - final) > tolerance * abs(final)]
    return max(outside, default=change) - change


def level_changes(times, values, threshold, start, end):
    """How often a logic level crosses the threshold between start and end."""
    if len(times) != len(values) or len(times) < 2:
        raise MeasureError(f"{len(times)} times for {len(values)} values")
    if not all(map(math.isfinite, [*times, *values])):
        raise MeasureError("a sample is not finite")
    if not (times[0] <= start < end <= times[-1]):
        raise MeasureError(f"the run from {times[0]:g} to {times[-1]:g} s does not hold {start:g} to {end:g} s")
    levels = [value > threshold for time, value in zip(times, values) if start <= time <= end]
    return sum(earlier != later for earlier, later in zip(levels, levels[1:]))


def half_error_pct(low, high):
    """Largest |2 R_high / R_low - 1| over the codes, in %: the high range's resistor against half the low's."""
    if len(low) != len(high) or not low:
        raise MeasureError(f"{len(low)} low-range and {len(high)} high-range resistances")
    if not all(math.isfinite(value) and value > 0 for value in [*low, *high]):
        raise MeasureError("a resistance is not a finite positive number")
    return max(abs(2 * upper / lower - 1) for lower, upper in zip(low, high)) * 100
