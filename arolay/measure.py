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

    Returns the window length when the final value lies outside low..high
    or never enters the band, so a dead or false state fails a time limit.
    """
    if len(times) != len(values) or len(times) < 2:
        raise MeasureError("settle: fewer than two points, or times and values of unequal length")
    if any(b < a for a, b in zip(times, times[1:])):
        raise MeasureError("settle: times are not rising")
    if times[-1] < ramp_end + window * (1 - 1e-6):
        raise MeasureError(f"settle: the run ends at {times[-1]:g}, before the window ends at {ramp_end + window:g}")
    final = values[-1]
    if not low <= final <= high:
        return window
    lo, hi = final * (1 - band), final * (1 + band)
    inside = [lo <= value <= hi for value in values]
    if not any(inside):
        return window
    last_exit = times[0]
    for k in range(1, len(values)):
        if inside[k] and not inside[k - 1]:
            # entry between k-1 and k, at the band edge
            edge = hi if values[k - 1] > hi else lo
            span = values[k] - values[k - 1]
            t = (edge - values[k - 1]) / span if span else 1.0
            last_exit = times[k - 1] + t * (times[k] - times[k - 1])
    return max(0.0, last_exit - ramp_end)
