# ------------------------------------------------------------------
# measure.py: loop gain, phase margin and settling time
# ------------------------------------------------------------------

import cmath
import math


class MeasureError(ValueError):
    pass


# ---------------------------------------------------------------- loop gain
def tian(v1, i1, v2, i2):
    """Loop gain from the two runs of a Tian probe.

    The probe's voltage source has its plus side on the load (the node x),
    and its current source drives into x. Run 1 excites the voltage source,
    run 2 the current source; v is v(x) and i the current into the voltage
    source's plus side, as ngspice prints i(V).
    """
    d = 2 * (i1 * v2 - v1 * i2) + v1 + i2
    if d == 0 or d == 1:
        raise MeasureError("Tian probe: the two runs give no loop gain (the probe sees an open or a short)")
    return -1 / (1 - 1 / d)


def phase_margin(freqs, gains):
    """Least phase margin (deg) over the unity-gain crossings, and the first crossing (Hz).

    The loop gain must be a negative-feedback gain (positive real at the
    lowest frequency) above one, and must fall through one in the sweep.
    """
    if len(freqs) != len(gains) or len(freqs) < 2:
        raise MeasureError("loop gain: fewer than two points, or frequencies and gains of unequal length")
    if any(b <= a for a, b in zip(freqs, freqs[1:])):
        raise MeasureError("loop gain: frequencies are not rising")
    first = gains[0]
    if abs(first) <= 1:
        raise MeasureError(f"loop gain at {freqs[0]:g} Hz is {abs(first):.3g}, not above one")
    if first.real <= 0 or abs(cmath.phase(first)) > math.radians(45):
        raise MeasureError(f"loop gain at {freqs[0]:g} Hz has phase {math.degrees(cmath.phase(first)):.1f} deg: "
                           "not a negative-feedback loop")

    # unwrap from the lowest frequency
    phases, last = [], 0.0
    for gain in gains:
        phase = math.degrees(cmath.phase(gain))
        phase += 360 * round((last - phase) / 360)
        phases.append(phase)
        last = phase

    margins, crossing = [], None
    for k in range(1, len(gains)):
        a, b = abs(gains[k - 1]), abs(gains[k])
        if (a >= 1) == (b >= 1):
            continue
        t = math.log(a) / (math.log(a) - math.log(b))
        f = math.exp(math.log(freqs[k - 1]) + t * (math.log(freqs[k]) - math.log(freqs[k - 1])))
        phase = phases[k - 1] + t * (phases[k] - phases[k - 1])
        margins.append(180 + phase)
        crossing = crossing or f
    if not margins:
        raise MeasureError(f"loop gain stays above one up to {freqs[-1]:g} Hz")
    return min(margins), crossing


# ---------------------------------------------------------------- start-up
def settle(times, values, ramp_end, window, low, high, band=0.01):
    """Settling time after the ramp (us when times are us) into +-band of the final value.

    The final value is the value at the end of the window, and points after
    the window are not read. The window length is returned when the final
    value lies outside low..high, so a dead or false state fails a time limit.
    """
    if len(times) != len(values) or len(times) < 2:
        raise MeasureError("settle: fewer than two points, or times and values of unequal length")
    if any(math.isnan(x) or math.isinf(x) for x in (*times, *values)):
        raise MeasureError("settle: a time or value is not a number")
    if any(b < a for a, b in zip(times, times[1:])):
        raise MeasureError("settle: times are not rising")
    end = ramp_end + window
    if times[-1] < end * (1 - 1e-6):
        raise MeasureError(f"settle: the run ends at {times[-1]:g}, before the window ends at {end:g}")
    points = [(t, v) for t, v in zip(times, values) if t <= end]
    k = len(points)
    if points[-1][0] < end and k < len(times):
        t0, v0 = points[-1]
        t1, v1 = times[k], values[k]
        points.append((end, v0 + (v1 - v0) * (end - t0) / (t1 - t0)))
    final = points[-1][1]
    if not low <= final <= high:
        return window
    lo, hi = final * (1 - band), final * (1 + band)
    inside = [lo <= v <= hi for _, v in points]
    last_exit = points[0][0]
    for k in range(1, len(points)):
        if inside[k] and not inside[k - 1]:
            # entry between k-1 and k, at the band edge
            (ta, va), (tb, vb) = points[k - 1], points[k]
            edge = hi if va > hi else lo
            t = (edge - va) / (vb - va) if vb != va else 1.0
            last_exit = ta + t * (tb - ta)
    return min(window, max(0.0, last_exit - ramp_end))
