# ==============================================================================
# measure.py : OSSAD bench figures from sampled waveforms
# ==============================================================================
import numpy as np

from .table import MeasureError

# ------------------------------------------------------------------------------
# Measurement constants (V, s or fractions)
# ------------------------------------------------------------------------------
LOGIC_MIN     = 0.5
STEP_MIN      = 0.1
SETTLE_BAND   = 0.4e-3
SETTLE_SPAN   = 2e-6
LEVEL_BAND    = 1e-3
LEVEL_MIN     = 100e-9
LEVEL_HOLD    = 50e-9
SAMPLE_DELAY  = 300e-9
PLATEAU_MIN   = 900e-9    # 1 us plateaus, less the edge and the hold
PLATEAU_COUNT = 3
PLATEAU_TAIL  = 200e-9
PRETRIM_SPAN  = 100e-9
RESET_SPAN    = 5e-9
SEARCH_BITS   = 6
START_BAND    = 0.05
START_WINDOW  = 5e-6      # long enough after the start to show a sustained ripple
FINAL_SPAN    = 1e-6
RAMP_START    = 0.01
WINDOW_SKIP   = 100e-9
WINDOW_MIN    = 500e-9
CYCLE_SLACK   = 0.01
PD_DELAY      = 1e-6
PD_SPAN       = 1e-6


def _us(time):
    return f"{time * 1e6:.5g} us"


# ------------------------------------------------------------------------------
# Waveform primitives
# ------------------------------------------------------------------------------
def check_span(t, start, stop, purpose):
    if start < t[0]:
        raise MeasureError(f"data start at {_us(t[0])}, after {purpose} begins at {_us(start)}")
    if stop > t[-1]:
        raise MeasureError(f"data end at {_us(t[-1])}, before {purpose} ends at {_us(stop)}")


def value_at(t, y, when, purpose):
    if not t[0] <= when <= t[-1]:
        raise MeasureError(f"data cover {_us(t[0])} to {_us(t[-1])}, "
                           f"not {purpose} at {_us(when)}")
    return float(np.interp(when, t, y))


def crossings(t, y, level, direction=0):
    above = y >= level
    index = np.nonzero(above[1:] != above[:-1])[0]
    if direction > 0:
        index = index[above[index + 1]]
    elif direction < 0:
        index = index[~above[index + 1]]
    y0, y1 = y[index], y[index + 1]
    return t[index] + (level - y0) / (y1 - y0) * (t[index + 1] - t[index])


def logic_threshold(y, name):
    highest = float(np.max(y))
    if highest < LOGIC_MIN:
        raise MeasureError(f"{name} never reaches logic 1 (highest {highest:.3g} V)")
    return 0.5 * highest


def logic_level(y):
    highest = float(np.max(y))
    if highest < LOGIC_MIN:
        return np.zeros(len(y), dtype=bool)
    return y > 0.5 * highest


def edge(t, y, name, direction=1, after=None):
    times = crossings(t, y, logic_threshold(y, name), direction)
    if after is not None:
        times = times[times > after]
    if not times.size:
        verb = "rises" if direction > 0 else "falls"
        since = f" after {_us(after)}" if after is not None else ""
        raise MeasureError(f"{name} never {verb}{since}")
    return float(times[0])


def window(t, y, start, stop):
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.concatenate(([np.interp(start, t, y)], y[inside], [np.interp(stop, t, y)]))
    return times, values


def time_mean(t, y, start, stop, purpose):
    check_span(t, start, stop, purpose)
    if stop <= start:
        raise MeasureError(f"{purpose} is empty")
    times, values = window(t, y, start, stop)
    return float(np.trapezoid(values, times) / (stop - start))


def last_exit(t, y, center, band, start, stop):
    times, values = window(t, y, start, stop)
    error = values - center
    outside = np.nonzero(np.abs(error) > band)[0]
    if not outside.size:
        return start
    last = outside[-1]
    if last == len(times) - 1:
        return stop

    # interpolate to the band edge on the side it was left from
    bound = np.copysign(band, error[last])
    fraction = (bound - error[last]) / (error[last + 1] - error[last])
    return float(times[last] + fraction * (times[last + 1] - times[last]))


def excursion_after_entry(t, y, center, band, start, stop):
    """Largest |y - center| from y's first entry into the band on (at most band if it
    stays inside), or the last |y - center| if it never enters."""
    times, values = window(t, y, start, stop)
    error = np.abs(values - center)
    inside = np.nonzero(error <= band)[0]
    if not inside.size:
        return float(error[-1])
    return float(np.max(error[inside[0]:]))


def levels(t, v, start, band, shortest):
    # A sample is on an edge while v differs by more than band from its value
    # LEVEL_HOLD earlier, so a slow tail smaller than band stays inside the
    # level. A level is taken to begin LEVEL_HOLD before its first quiet
    # sample, which is about where the edge before it ended.
    first = int(np.searchsorted(t, start))
    moving = np.abs(v - np.interp(t - LEVEL_HOLD, t, v)) > band
    moving[:first] = True
    bounded = np.concatenate(([True], moving, [True]))
    starts = np.nonzero(bounded[:-1] & ~bounded[1:])[0]
    stops = np.nonzero(~bounded[:-1] & bounded[1:])[0] - 1

    found = []
    for head, tail in zip(starts, stops):
        begin = t[first] if head == first else max(t[head] - LEVEL_HOLD, t[first])
        if t[tail] - begin >= shortest:
            found.append((float(begin), float(t[tail]), float(v[tail])))
    return found


# ------------------------------------------------------------------------------
# step: settling of both input edges
# ------------------------------------------------------------------------------
def settle(t, vin, vsamp):
    swing = float(np.max(vin) - np.min(vin))
    if swing < STEP_MIN:
        raise MeasureError(f"vin does not step (swing {swing * 1e3:.3g} mV)")
    middle = 0.5 * float(np.max(vin) + np.min(vin))

    times, ringing = {}, {}
    for name, word, direction in (("rise", "rising", 1), ("fall", "falling", -1)):
        edges = crossings(t, vin, middle, direction)
        if not edges.size:
            raise MeasureError(f"vin has no {word} edge")
        start = float(edges[0])
        stop = start + SETTLE_SPAN
        final = value_at(t, vsamp, stop, f"the {word} edge's final value")
        times[name] = last_exit(t, vsamp, final, SETTLE_BAND, start, stop) - start
        ringing[name] = excursion_after_entry(t, vsamp, final, SETTLE_BAND, start, stop)

    # ringing shows as an excursion beyond the band after the first entry
    return {
        "settle_ns":      max(times.values()) * 1e9,
        "settle_rise_ns": times["rise"] * 1e9,
        "settle_fall_ns": times["fall"] * 1e9,
        "ring_mv":        max(ringing.values()) * 1e3,
    }


# ------------------------------------------------------------------------------
# wake: wake-up time and sampled error of both pixel levels
# ------------------------------------------------------------------------------
def wake(t, en, ready, vin, vsamp):
    enable = edge(t, en, "en")
    ready_at = edge(t, ready, "ready", after=enable)

    # reset level
    reset = value_at(t, vin, enable, "the reset level")
    changes = crossings(t, np.abs(vin - reset), LEVEL_BAND, 1)
    changes = changes[changes > enable]
    if not changes.size:
        raise MeasureError("vin never leaves its reset level, so there is no signal level")
    change = float(changes[0])
    reset_sample = ready_at + SAMPLE_DELAY
    if change < reset_sample:
        raise MeasureError(f"vin leaves the reset level at {_us(change)}, "
                           f"before its sample at {_us(reset_sample)}")
    held = value_at(t, vsamp, change, "the reset level")
    settled = last_exit(t, vsamp, held, SETTLE_BAND, enable, change)
    error_reset = abs(value_at(t, vsamp, reset_sample, "the reset sample")
                      - value_at(t, vin, reset_sample, "the reset sample"))

    # signal level
    found = levels(t, vin, change, LEVEL_BAND, LEVEL_MIN)
    if not found:
        raise MeasureError(f"vin settles to no signal level after {_us(change)}")
    begin, end, level = found[0]
    if abs(level - reset) <= 2 * LEVEL_BAND:
        raise MeasureError(f"the signal level ({level:.4g} V) equals the reset level")
    middles = crossings(t, vin, 0.5 * (reset + level))
    middles = middles[(middles >= change) & (middles <= begin)]
    if not middles.size:
        raise MeasureError("vin's edge to the signal level has no 50% point")
    signal_sample = float(middles[0]) + SAMPLE_DELAY
    if signal_sample > end and end < t[-1]:
        raise MeasureError(f"the signal level ends at {_us(end)}, "
                           f"before its sample at {_us(signal_sample)}")
    error_signal = abs(value_at(t, vsamp, signal_sample, "the signal sample") - level)

    return {
        "wake_us":         (max(ready_at, settled) - enable) * 1e6,
        "error_mv":        max(error_reset, error_signal) * 1e3,
        "error_reset_mv":  error_reset * 1e3,
        "error_signal_mv": error_signal * 1e3,
    }


# ------------------------------------------------------------------------------
# offset and tid: offset before trim and residual after it
# ------------------------------------------------------------------------------
def dac_units(t, bits, half, when, threshold, pedestal):
    """LD1 less LD2 in DAC units at time when: the code's units against the
    others, the pedestal and the half cell. bits run from the MSB down."""
    def level(y, name):
        return int(value_at(t, y, when, name) > threshold)

    code = sum(level(bit, f"bit {len(bits) - 1 - k}") << (len(bits) - 1 - k) for k, bit in enumerate(bits))
    return 2 * code - ((1 << len(bits)) - 1) - pedestal - level(half, "half")


def pretrim(t, en, ready, vin, vsamp, vout, vcal, wake_end, bits, half, pedestal):
    """The op-amp's own offset at zero net trim, from two points of the DAC's line.

    The WAKE code gives VOUT - VCAL in the window before wake_end, and the
    trimmed code gives VSAMP - VIN at the end of the plateau at VCAL's level.
    Their difference over the difference in units is the offset of one unit,
    which takes the WAKE figure to zero net trim.
    """
    threshold = logic_threshold(en, "en")
    stop = edge(t, wake_end, "wake_end")
    wake = time_mean(t, vout - vcal, stop - PRETRIM_SPAN, stop, "the window before wake_end")
    wake_units = dac_units(t, bits, half, stop - PRETRIM_SPAN / 2, threshold, pedestal)

    # A level's value is taken at its last quiet sample, which can lie up to
    # LEVEL_BAND into the next edge, so the nearest plateau is taken.
    level = float(np.mean(vcal))
    ready_at, found = plateaus(t, en, ready, vin, vsamp)
    found = [(abs(value - level), end, offset) for end, value, offset in found]
    if not found or min(found)[0] > 0.5 * STEP_MIN:
        raise MeasureError(f"no vin plateau at VCAL's {level:.4g} V follows READY at {_us(ready_at)}")
    distance, end, trimmed = min(found)
    trimmed_units = dac_units(t, bits, half, end, threshold, pedestal)

    if trimmed_units == wake_units:
        raise MeasureError(f"the WAKE and trimmed codes give the same {wake_units} units")
    unit = (wake - trimmed) / (trimmed_units - wake_units)
    if unit <= 0:
        raise MeasureError(f"more units on LD1 do not lower the offset ({unit * 1e3:.3g} mV a unit)")
    own = wake + unit * wake_units
    return {"pretrim_mv": own * 1e3, "pedestal_mv": (wake - own) * 1e3, "lsb_mv": 2 * unit * 1e3}


def reset_residue(t, en, vout, vcal, zero, bits, half, pedestal, own, unit):
    """Largest |VOUT - VCAL| at the end of a RESET less the offset of that
    bit's trial code, own - unit * units, which is what the previous
    INTEGRATE's excursion leaves unsettled."""
    threshold = logic_threshold(en, "en")
    rises = crossings(t, zero, logic_threshold(zero, "zero"), 1)
    if not rises.size:
        raise MeasureError("zero never rises")
    residues = [time_mean(t, vout - vcal, float(rise) - RESET_SPAN, float(rise), "the end of a RESET")
                - (own - unit * dac_units(t, bits, half, float(rise) - RESET_SPAN / 2, threshold, pedestal))
                for rise in rises]
    return {"reset_residue_mv": max(abs(residue) for residue in residues) * 1e3}


def reset_residuals(t, vout, vcal, zero):
    """VOUT - VCAL at the end of each bit's RESET, the rise of ZERO."""
    rises = crossings(t, zero, logic_threshold(zero, "zero"), 1)
    if len(rises) != SEARCH_BITS:
        raise MeasureError(f"zero rises {len(rises)} times, one for each of "
                           f"{SEARCH_BITS} bits is needed")
    return {f"reset{bit + 1}_mv": time_mean(t, vout - vcal, float(rise) - RESET_SPAN, float(rise),
                                            "the end of a RESET") * 1e3
            for bit, rise in enumerate(rises)}


def plateaus(t, en, ready, vin, vsamp):
    """READY's rise, and the end, level and VSAMP - VIN of each vin plateau after it."""
    ready_at = edge(t, ready, "ready", after=edge(t, en, "en"))
    return ready_at, [(end, level, time_mean(t, vsamp - vin, end - PLATEAU_TAIL, end, "a plateau's window"))
                      for begin, end, level in levels(t, vin, ready_at, LEVEL_BAND, PLATEAU_MIN)]


def residual(t, en, ready, vin, vsamp):
    ready_at, found = plateaus(t, en, ready, vin, vsamp)
    if len(found) < PLATEAU_COUNT:
        raise MeasureError(f"{len(found)} vin plateaus of at least "
                           f"{PLATEAU_MIN * 1e9:.0f} ns follow READY "
                           f"at {_us(ready_at)}, {PLATEAU_COUNT} are needed")
    offsets = [offset for end, level, offset in found]
    return {"residual_mv": max(abs(offset) for offset in offsets) * 1e3,
            "level_spread_mv": (max(offsets) - min(offsets)) * 1e3}


# ------------------------------------------------------------------------------
# startup: bias start-up on the enable edge and the supply ramp
# ------------------------------------------------------------------------------
def ramp_start(t, vdda):
    final = float(vdda[-1])
    if final < LOGIC_MIN:
        raise MeasureError(f"vdda ends at {final:.3g} V, so the supply never comes up")
    times = crossings(t, vdda, RAMP_START * final, 1)
    if not times.size:
        raise MeasureError("vdda never rises through 1% of its final value")
    return float(times[0])


def start_times(t, columns, start):
    """Each column's last exit from its band about the mean of its final microsecond,
    and its peak-to-peak over that microsecond as a fraction of the mean."""
    stop = start + START_WINDOW
    if stop > t[-1]:
        raise MeasureError(f"data end at {_us(t[-1])}, before the window of "
                           f"{START_WINDOW * 1e6:.3g} us after the start at {_us(start)} ends")
    end = float(t[-1])
    times, ripples = {}, {}
    for name, y in columns.items():
        final = time_mean(t, y, end - FINAL_SPAN, end, f"{name}'s final value")
        if final == 0:
            raise MeasureError(f"{name} ends at exactly 0, so it has no band to settle in")
        times[name] = last_exit(t, y, final, START_BAND * abs(final), start, end) - start
        _, values = window(t, y, end - FINAL_SPAN, end)
        ripples[name] = float(np.max(values) - np.min(values)) / abs(final)
    return times, ripples


def startup(enable, ramp):
    runs = [
        (enable, edge(enable["time"], enable["en"], "en")),
        (ramp,   ramp_start(ramp["time"], ramp["vdda"])),
    ]
    names = [name for name in enable if name.startswith("s_")]
    if not names:
        raise MeasureError("no s_ columns in the enable run")
    missing = [name for name in names if name not in ramp]
    if missing:
        raise MeasureError(f"the ramp run lacks {', '.join(missing)}")

    worst = dict.fromkeys(names, 0.0)
    ripple = 0.0
    for columns, start in runs:
        times, ripples = start_times(columns["time"], {name: columns[name] for name in names}, start)
        for name in names:
            worst[name] = max(worst[name], times[name])
        ripple = max(ripple, *ripples.values())

    figures = {"start_us": max(worst.values()) * 1e6}
    figures.update({f"start_{name[2:]}_us": worst[name] * 1e6 for name in names})
    figures["start_ripple_pct"] = ripple * 100
    return figures


# ------------------------------------------------------------------------------
# supply: active current in the search and in tracking
# ------------------------------------------------------------------------------
def clock_period(t, clk):
    rises = crossings(t, clk, logic_threshold(clk, "clk"), 1)
    if rises.size < 3:
        raise MeasureError(f"clk rises {rises.size} times, at least 3 are needed")
    return float(np.median(np.diff(rises)))


def high_window(t, y, name, after, period):
    rise = edge(t, y, name, 1, after)
    falls = crossings(t, y, logic_threshold(y, name), -1)
    falls = falls[falls > rise]
    stop = float(falls[0]) if falls.size else float(t[-1])
    start = rise + WINDOW_SKIP

    # CAL rises through the enable gate and falls from its flop, so a window
    # between its edges can be a fraction of a nanosecond short of whole
    # cycles. Counting allows 1% of a period for that.
    cycles = np.floor((stop - start) / period + CYCLE_SLACK)
    stop = min(stop, start + cycles * period)
    if stop - start < WINDOW_MIN:
        raise MeasureError(f"{name} is high for {max(stop - start, 0) * 1e9:.4g} ns of whole "
                           f"clock cycles past its first {WINDOW_SKIP * 1e9:.0f} ns, at least "
                           f"{WINDOW_MIN * 1e9:.0f} ns are needed")
    return start, stop


def supply(t, en, clk, cal, trk, i_vdda, i_vddd):
    enable = edge(t, en, "en")
    period = clock_period(t, clk)
    search_window = high_window(t, cal, "cal", enable, period)
    track_window = high_window(t, trk, "trk", enable, period)

    total = i_vdda + i_vddd
    search = time_mean(t, total, *search_window, "the search window")
    track = time_mean(t, total, *track_window, "the track window")
    return {
        "active_ua": max(search, track) * 1e6,
        "search_ua": search * 1e6,
        "track_ua":  track * 1e6,
    }


# ------------------------------------------------------------------------------
# powerdown: analog supply current after EN falls
# ------------------------------------------------------------------------------
def powerdown(t, en, i_vdda):
    fall = edge(t, en, "en", -1)
    rises = crossings(t, en, logic_threshold(en, "en"), 1)
    rises = rises[rises > fall]
    if rises.size:
        raise MeasureError(f"en rises again at {_us(rises[0])} after falling at {_us(fall)}")
    start = fall + PD_DELAY
    if t[-1] - start < PD_SPAN:
        raise MeasureError(f"data end at {_us(t[-1])}, less than {_us(PD_DELAY + PD_SPAN)} "
                           f"after en falls at {_us(fall)}")
    return {"pd_ua": time_mean(t, i_vdda, start, t[-1], "the power-down window") * 1e6}


# ------------------------------------------------------------------------------
# noise: output noise on the sampling capacitor and where it lies
# ------------------------------------------------------------------------------
def noise_bands(hz, density):
    """Total output noise and the frequencies below which 25, 50 and 75% of its power lies."""
    hz = np.asarray(hz, dtype=float)
    power = np.asarray(density, dtype=float) ** 2
    if hz.size < 3 or np.any(hz <= 0) or np.any(power < 0) or not np.all(np.isfinite(power)):
        raise MeasureError("the noise density needs three or more finite points above 0 Hz")
    cumulative = np.concatenate(([0.0], np.cumsum(0.5 * (power[1:] + power[:-1]) * np.diff(hz))))
    total = cumulative[-1]
    if total <= 0:
        raise MeasureError("the output noise is zero")
    share = cumulative / total
    quartiles = [float(10 ** np.interp(q, share, np.log10(hz))) for q in (0.25, 0.5, 0.75)]
    return {
        "noise_uv":     float(np.sqrt(total)) * 1e6,
        "band_low_hz":  quartiles[0],
        "median_hz":    quartiles[1],
        "band_high_hz": quartiles[2],
    }


# ------------------------------------------------------------------------------
# Noise contributors
# ------------------------------------------------------------------------------
NOISE_BLOCKS = {"xbias": "bias", "xamp": "opamp", "xdac": "trimdac", "xsw": "switches",
                "xlat": "latch"}
NOISE_GROUPS = [*NOISE_BLOCKS.values(), "interface", "outside"]


def noise_devices(summary):
    """Each device's integrated output noise (V rms) from ngspice's noise2 plot.

    A device is an entry with a thermal part under it: '.id' for a MOS,
    '_thermal' for a resistor body or head."""
    devices = {}
    for key, value in summary.items():
        for prefix in ("onoise_total.", "onoise_total_"):
            if not key.startswith(prefix):
                continue
            name = key[len(prefix):]
            if f"{key}.id" in summary or f"{key}_thermal" in summary:
                devices[name] = value
    return devices


def noise_group(device):
    """Block of a device path such as m.xdut.xtop.xbias.xmn1.msky130_fd_pr__nfet_01v8."""
    parts = device.split(".")
    if len(parts) < 4 or parts[1:3] != ["xdut", "xtop"]:
        return "outside"
    return NOISE_BLOCKS.get(parts[3], "interface")


def noise_contributors(summary, tolerance=0.02):
    """Share of the output noise power of each block, and the devices ranked by power."""
    if "onoise_total" not in summary:
        raise MeasureError("the noise summary has no onoise_total")
    total = summary["onoise_total"] ** 2
    devices = noise_devices(summary)
    if total <= 0 or not devices:
        raise MeasureError("the noise summary lists no device (run .noise with a points-per-summary of 1)")
    powers = {name: value ** 2 for name, value in devices.items()}
    listed = sum(powers.values()) / total
    if abs(listed - 1) > tolerance:
        raise MeasureError(f"the listed devices hold {100 * listed:.1f}% of the output noise power")
    shares = {group: 0.0 for group in NOISE_GROUPS}
    for name, power in powers.items():
        shares[noise_group(name)] += 100 * power / total
    ranked = sorted(((100 * power / total, name) for name, power in powers.items()), reverse=True)
    return shares, ranked, 100 * listed
