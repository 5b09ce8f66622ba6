# ==============================================================================
# loop.py : loop gain by double injection, margins and peaking
# ==============================================================================
import numpy as np

from .table import MeasureError, read_table

COLUMNS = ["tv_re", "tv_im", "ti_re", "ti_im", "cl_re", "cl_im", "fb_re", "fb_im"]
LOW_POINTS = 3


# ------------------------------------------------------------------------------
# Middlebrook's combination
# ------------------------------------------------------------------------------
def combine(tv, ti):
    """Loop gain from the voltage and current injection ratios.

    tv is -V(driving side)/V(load side) with a voltage source in the break,
    ti is I(into the driving side)/I(into the load side) with a current
    injected at the joined break.
    """
    tv = np.asarray(tv, dtype=complex)
    ti = np.asarray(ti, dtype=complex)
    denominator = tv + ti + 2
    if np.any(denominator == 0):
        raise MeasureError("Tv + Ti + 2 is zero at some frequency")
    return (tv * ti - 1) / denominator


# ------------------------------------------------------------------------------
# Margins
# ------------------------------------------------------------------------------
def _between(hz, y, index, level):
    """Frequency where y passes level between points index and index + 1, on log f."""
    y0, y1 = y[index], y[index + 1]
    fraction = (level - y0) / (y1 - y0)
    return float(10 ** (np.log10(hz[index]) + fraction * np.log10(hz[index + 1] / hz[index])))


def margins(hz, gain, gain_margin=True):
    """DC gain, unity-gain frequency, phase margin and gain margin of a loop gain.

    The phase margin is the least over every 0 dB crossing, and pm_first_deg
    the margin at the first. The gain margin is
    read where the unwrapped phase first reaches -180 degrees above the first
    crossing; a loop whose phase never gets there in the sweep has none to read.
    """
    hz = np.asarray(hz, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if hz.size < LOW_POINTS + 2 or np.any(np.diff(hz) <= 0):
        raise MeasureError("the loop gain needs rising frequencies at five points or more")
    if not np.all(np.isfinite(gain)) or np.any(gain == 0):
        raise MeasureError("the loop gain has a zero or a value that is not finite")

    low = gain[:LOW_POINTS]
    if np.any(low.real <= 0) or np.any(np.abs(low.imag) > np.abs(low.real)):
        raise MeasureError(f"the loop gain at {hz[0]:.3g} Hz is {gain[0]:.4g}, not a positive "
                           "real number: the feedback is positive or an injection is reversed")

    magnitude = 20 * np.log10(np.abs(gain))
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if magnitude[0] <= 0:
        raise MeasureError(f"the loop gain starts at {magnitude[0]:.3g} dB, below unity")

    above = magnitude > 0
    crossings = np.nonzero(above[:-1] != above[1:])[0]
    falls = [index for index in crossings if above[index]]
    if not falls:
        raise MeasureError("the loop gain never falls through 0 dB in the sweep")
    ugf = _between(hz, magnitude, falls[0], 0.0)

    def margin_at(index):
        # phase at 0 dB between points index and index + 1, either way through
        pair = [index + 1, index] if magnitude[index] > magnitude[index + 1] else [index, index + 1]
        return 180 + float(np.interp(0.0, magnitude[pair], phase[pair]))

    result = {"gain_db": float(magnitude[0]), "ugf_hz": ugf,
              "pm_deg": min(margin_at(index) for index in crossings),
              "pm_first_deg": margin_at(falls[0])}
    if not gain_margin:
        return result

    late = np.arange(falls[0], hz.size - 1)
    reached = late[(phase[late] > -180) & (phase[late + 1] <= -180)]
    if not reached.size:
        raise MeasureError(f"the loop phase never reaches -180 degrees up to {hz[-1]:.3g} Hz, "
                           "so the gain margin cannot be read")
    index = int(reached[0])
    crossover = _between(hz, phase, index, -180.0)
    gain_there = float(np.interp(np.log10(crossover), np.log10(hz[[index, index + 1]]),
                                 magnitude[[index, index + 1]]))

    result.update(gm_db=-gain_there, phase180_hz=crossover)
    return result


def peaking(hz, response):
    """Largest rise of |response| above its low-frequency value, in dB, and where."""
    magnitude = 20 * np.log10(np.abs(np.asarray(response, dtype=complex)))
    if not np.all(np.isfinite(magnitude)):
        raise MeasureError("the closed-loop response has a zero or a value that is not finite")
    top = int(np.argmax(magnitude))
    return float(magnitude[top] - magnitude[0]), float(hz[top])


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------
def read(path):
    columns = read_table(path, COLUMNS, scale="frequency")
    hz = columns["frequency"]
    tv = columns["tv_re"] + 1j * columns["tv_im"]
    ti = columns["ti_re"] + 1j * columns["ti_im"]
    closed = columns["cl_re"] + 1j * columns["cl_im"]
    feedback = columns["fb_re"] + 1j * columns["fb_im"]
    return hz, tv, ti, closed, feedback


def figures(hz, tv, ti, closed, feedback):
    gain = combine(tv, ti)
    result = margins(hz, gain)

    # Single voltage injection, for comparison only. Its ratio can cross 0 dB
    # again far above crossover, so the first crossing is the one compared.
    single = margins(hz, tv, gain_margin=False)
    result["pm_single_deg"] = single["pm_first_deg"]

    # Closed loop from VIN to VOUT, and from INP to INN, which is T/(1 + T)
    # wherever the op-amp and S3 are the only path between them.
    result["peak_db"], result["peak_hz"] = peaking(hz, closed)
    result["peak_fb_db"], _ = peaking(hz, feedback)
    result["peak_loop_db"], _ = peaking(hz, gain / (1 + gain))
    return result
