import math
import re

import numpy as np

from hoaser import netlist

PS = 1e-12


def _trace(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape:
        raise ValueError(f"time and value arrays differ in shape ({t.shape} and {v.shape})")
    if t.size < 2:
        raise ValueError("waveform has fewer than two points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("waveform holds NaN or infinite values")
    if np.any(np.diff(t) < 0) or t[-1] <= t[0]:
        raise ValueError("waveform time does not increase")
    return t, v


def _times(name, values):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size == 0:
        raise ValueError(f"{name} must be a non-empty list of times")
    if not np.all(np.isfinite(values)):
        raise ValueError(f"{name} holds NaN or infinite values")
    return values


def _positive(name, value):
    value = float(value)
    if not math.isfinite(value) or value <= 0:
        raise ValueError(f"{name} must be a positive number, not {value}")
    return value


def _window(t, window):
    start, stop = (float(x) for x in window)
    if not (math.isfinite(start) and math.isfinite(stop)) or stop <= start:
        raise ValueError(f"window {window} is not an interval")
    if start < t[0] or stop > t[-1]:
        raise ValueError(f"window {window} reaches outside the record ({t[0]}, {t[-1]})")
    return start, stop


def _bits(name, bits):
    bits = np.asarray(bits)
    if bits.ndim != 1 or bits.size == 0:
        raise ValueError(f"{name} must be a non-empty bit array")
    if not np.all((bits == 0) | (bits == 1)):
        raise ValueError(f"{name} holds values other than 0 and 1")
    return bits.astype(np.uint8)


def crossings(t, v, level=0.0, direction=0):
    """Times where v crosses level, linearly interpolated; direction +1 rising, -1 falling, 0 both."""
    t, v = _trace(t, v)
    level = float(level)
    if not math.isfinite(level):
        raise ValueError("crossing level must be finite")
    if direction not in (-1, 0, 1):
        raise ValueError(f"direction must be -1, 0 or +1, not {direction}")

    before, after = v[:-1], v[1:]
    rising = (before < level) & (after >= level)
    falling = (before >= level) & (after < level)
    found = {1: rising, -1: falling, 0: rising | falling}[direction]
    i = np.nonzero(found)[0]
    return t[i] + (level - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i])


def sample_bits(t, v, ui, phase):
    """Sample v at t[0] + phase + k ui over the record; returns sample times and values."""
    t, v = _trace(t, v)
    ui = _positive("ui", ui)
    phase = float(phase)
    if not math.isfinite(phase):
        raise ValueError("phase must be finite")

    first = max(0, math.ceil(-phase / ui))
    last = math.floor((t[-1] - t[0] - phase) / ui)
    if last < first:
        raise ValueError("record holds no sampling instant")
    times = t[0] + phase + np.arange(first, last + 1) * ui
    return times, np.interp(times, t, v)


def compare_prbs(samples, sent, expected_count=127):
    """Errors of the last expected_count decisions against the best cyclic shift of sent.

    Returns (errors, compared, shift) with received bit i of the compared run equal to
    sent[(shift + i) % len(sent)]. Bits that the record is too short to hold count as errors.
    """
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or samples.size == 0:
        raise ValueError("no samples to compare")
    if not np.all(np.isfinite(samples)):
        raise ValueError("samples hold NaN or infinite values")
    sent = _bits("sent pattern", sent)
    if sent.min() == sent.max():
        raise ValueError("sent pattern is constant, so no alignment can be found")
    if int(expected_count) != expected_count or expected_count < 1:
        raise ValueError(f"expected_count must be a positive integer, not {expected_count}")
    expected_count = int(expected_count)

    received = (samples[-expected_count:] > 0).astype(np.uint8)
    compared = received.size

    # every cyclic shift
    period = sent.size
    shifts = np.arange(period)
    reference = sent[(shifts[:, None] + np.arange(compared)[None, :]) % period]
    mismatches = np.count_nonzero(reference != received[None, :], axis=1)

    shift = int(np.argmin(mismatches))
    errors = int(mismatches[shift]) + expected_count - compared
    return errors, compared, shift


def best_phase(t, v, ui, window, step=1 * PS):
    """Sampling phase (from t[0], within one UI) of the widest vertical opening inside window."""
    t, v = _trace(t, v)
    ui = _positive("ui", ui)
    step = _positive("phase step", step)
    start, stop = _window(t, window)
    if stop - start < 2 * ui:
        raise ValueError("window is shorter than two unit intervals")

    # opening by the sign of each sample
    phases = np.arange(0.0, ui, step)
    k = np.arange(math.floor((start - t[0]) / ui) - 1, math.ceil((stop - t[0]) / ui) + 1)
    times = t[0] + phases[:, None] + k[None, :] * ui
    inside = (times >= start) & (times <= stop)
    values = np.interp(times, t, v)
    ones = np.where(inside & (values > 0), values, np.inf).min(axis=1)
    zeros = np.where(inside & (values <= 0), values, -np.inf).max(axis=1)
    if not np.any(np.isfinite(ones) & np.isfinite(zeros)):
        raise ValueError("waveform never takes both signs in the window")
    opening = np.where(np.isfinite(ones) & np.isfinite(zeros), ones - zeros, -np.inf)

    # a flat eye top ties many phases, so the middle of the longest tied run is taken
    tied = opening >= opening.max() * (1 - 1e-3)
    if tied.all():
        return float(phases[phases.size // 2])
    begin = int(np.argmin(tied))
    rolled = np.roll(tied, -begin)
    best_start, best_length, run_start = 0, 0, None
    for i, flag in enumerate(np.append(rolled, False)):
        if flag and run_start is None:
            run_start = i
        elif not flag and run_start is not None:
            if i - run_start > best_length:
                best_start, best_length = run_start, i - run_start
            run_start = None
    middle = (begin + best_start + (best_length - 1) / 2) % phases.size
    return float(middle * step)


def eye_height(t, v, ui, phase, bits):
    """Lowest one minus highest zero (mV) at phase; bits are the sent bits of the last len(bits) samples."""
    bits = _bits("bits", bits)
    if bits.min() == bits.max():
        raise ValueError("bits hold only one level")
    _, values = sample_bits(t, v, ui, phase)
    if values.size < bits.size:
        raise ValueError(f"record holds {values.size} samples, fewer than {bits.size} bits")
    values = values[-bits.size:]
    return float((values[bits == 1].min() - values[bits == 0].max()) * 1e3)


def eye_width(t, v, ui, window):
    """Width (UI) of the eye at zero: one UI less the spread of the window's zero crossings folded into one UI."""
    t, v = _trace(t, v)
    ui = _positive("ui", ui)
    start, stop = _window(t, window)
    found = crossings(t, v)
    found = found[(found >= start) & (found <= stop)]
    if found.size < 2:
        raise ValueError("window holds fewer than two zero crossings")

    # widest gap between folded crossings
    folded = np.sort((found - t[0]) % ui)
    gaps = np.append(np.diff(folded), folded[0] + ui - folded[-1])
    return float(gaps.max() / ui)


def even_odd(t, v, ui):
    """Mean high bit minus mean low bit (ps) of an alternating pattern; even bits are the high ones."""
    t, v = _trace(t, v)
    ui = _positive("ui", ui)
    rising = crossings(t, v, direction=1)
    falling = crossings(t, v, direction=-1)
    edges = np.concatenate([rising, falling])
    kinds = np.concatenate([np.ones(rising.size), -np.ones(falling.size)])
    order = np.argsort(edges, kind="stable")
    edges, kinds = edges[order], kinds[order]

    # widths between crossings
    widths = np.diff(edges)
    high = kinds[:-1] == 1
    if widths.size and (widths.min() < 0.5 * ui or widths.max() > 1.5 * ui):
        raise ValueError("waveform is not an alternating pattern at this UI")
    if np.count_nonzero(high) < 2 or np.count_nonzero(~high) < 2:
        raise ValueError("fewer than two whole high and low bits")
    return float((widths[high].mean() - widths[~high].mean()) / PS)


def retime_margin(data_times, clock_times):
    """Worst of the distances (ps) from each clock edge back and on to the nearest data transition."""
    data = np.sort(_times("data transitions", data_times))
    clock = _times("clock edges", clock_times)

    # edges with data on both sides
    after = np.searchsorted(data, clock, side="right")
    inside = (after >= 1) & (after < data.size)
    if not inside.any():
        raise ValueError("no clock edge lies between two data transitions")
    clock, after = clock[inside], after[inside]
    setup = clock - data[after - 1]
    hold = data[after] - clock
    return float(min(setup.min(), hold.min()) / PS)


def sampling_phase(strobe_times, pad_crossings, ui):
    """Position of each strobe in its bit in UI from the bit centre (late positive) and the worst magnitude."""
    strobes = _times("strobe times", strobe_times)
    edges = np.sort(_times("pad crossings", pad_crossings))
    ui = _positive("ui", ui)

    following = np.searchsorted(edges, strobes)
    below = edges[np.clip(following - 1, 0, edges.size - 1)]
    above = edges[np.clip(following, 0, edges.size - 1)]
    edge = np.where(np.abs(strobes - below) <= np.abs(above - strobes), below, above)
    positions = ((strobes - edge) % ui) / ui - 0.5
    return positions, float(np.abs(positions).max())


def energy_pj_bit(t, currents_by_supply, bit_rate, window):
    """Mean supply power over window divided by bit rate, in pJ/bit.

    Currents are ngspice's i(vsource), which flows into the positive terminal, so a supply
    that delivers power reports a negative current and its power is -volts * current.
    """
    bit_rate = _positive("bit rate", bit_rate)
    if not currents_by_supply:
        raise ValueError("no supply currents given")

    # supply power
    power = 0.0
    for name, (volts, current) in currents_by_supply.items():
        t, current = _trace(t, current)
        volts = np.asarray(volts, dtype=float)
        if volts.shape not in ((), t.shape) or not np.all(np.isfinite(volts)):
            raise ValueError(f"{name}: supply voltage must be finite, one value or one a time point")
        power = power - volts * current

    # mean over the window
    start, stop = _window(t, window)
    inside = (t > start) & (t < stop)
    grid = np.concatenate([[start], t[inside], [stop]])
    sampled = np.interp(grid, t, power)
    mean = np.sum(np.diff(grid) * (sampled[1:] + sampled[:-1]) / 2) / (stop - start)
    if mean <= 0:
        raise ValueError(f"supplies deliver no net power ({mean} W), so a current sign is wrong")
    return float(mean / bit_rate / PS)


def align_bits(received, sent, minimum):
    """Offset d with received[d + i] == sent[i] that best lines the two streams up.

    The offset with the smallest share of mismatches over an overlap of at least minimum bits wins,
    and of equal shares the longest overlap, so a periodic stream is not placed over the idle bits before it.
    """
    received = _bits("received bits", received)
    sent = _bits("sent bits", sent)
    if int(minimum) != minimum or minimum < 1:
        raise ValueError(f"minimum overlap must be a positive whole number, not {minimum}")
    minimum = int(minimum)
    if min(received.size, sent.size) < minimum:
        raise ValueError(f"streams of {received.size} and {sent.size} bits cannot overlap by {minimum}")

    best, best_score = None, None
    for offset in range(minimum - sent.size, received.size - minimum + 1):
        first, last = max(0, offset), min(received.size, offset + sent.size)
        mismatches = np.count_nonzero(received[first:last] != sent[first - offset:last - offset])
        score = (mismatches / (last - first), -(last - first))
        if best_score is None or score < best_score:
            best, best_score = offset, score
    return best


def levels_at(t, v, times, high):
    """CMOS decisions (0 or 1) of v at the given times; a level between 20% and 80% of high fails."""
    t, v = _trace(t, v)
    times = _times("read times", times)
    high = _positive("logic high", high)
    if times.min() < t[0] or times.max() > t[-1]:
        raise ValueError("a read time lies outside the record")
    values = np.interp(times, t, v)
    undecided = (values > 0.2 * high) & (values < 0.8 * high)
    if undecided.any():
        raise ValueError(f"undecided logic level {values[undecided][0]:.3f} V at {times[undecided][0]:.4e} s")
    return (values >= 0.5 * high).astype(np.uint8)


def strobe_errors(strobe_times, window, period, tolerance):
    """Strobes missing or extra against one every period in window, plus intervals off the period."""
    start, stop = (float(x) for x in window)
    if not (math.isfinite(start) and math.isfinite(stop)) or stop <= start:
        raise ValueError(f"window {window} is not an interval")
    period = _positive("strobe period", period)
    tolerance = _positive("tolerance", tolerance)
    strobes = np.sort(np.asarray(strobe_times, dtype=float).reshape(-1))
    if not np.all(np.isfinite(strobes)):
        raise ValueError("strobe times hold NaN or infinite values")
    strobes = strobes[(strobes >= start) & (strobes <= stop)]

    # a window of n periods holds floor(n) or ceil(n) strobes
    periods = (stop - start) / period
    fewest, most = math.floor(periods), math.ceil(periods)
    count = strobes.size
    errors = max(0, fewest - count) + max(0, count - most)
    errors += int(np.count_nonzero(np.abs(np.diff(strobes) - period) > tolerance))
    return errors


def settled_mean(t, v, span, end=None):
    """Mean of v over the span that ends at end (the record's end by default) and its change from the span before (drift)."""
    t, v = _trace(t, v)
    span = _positive("span", span)
    end = t[-1] if end is None else float(end)
    if not t[0] + 2 * span <= end <= t[-1]:
        raise ValueError(f"two spans of {span:.3g} s before {end:.4g} s do not fit the record")

    def mean(start, stop):
        grid = np.linspace(start, stop, 201)
        values = np.interp(grid, t, v)
        return float(np.sum(np.diff(grid) * (values[1:] + values[:-1]) / 2) / (stop - start))

    last = mean(end - span, end)
    return last, last - mean(end - 2 * span, end - span)


def zero_code(codes, readings, low, high):
    """Code where a straight line through two (code, reading) probes crosses zero.

    A zero outside low..high, or probes that do not move the reading, fail; the code is never clipped.
    """
    (first, second), (read_first, read_second) = codes, readings
    values = [float(x) for x in (first, second, read_first, read_second)]
    if not all(math.isfinite(x) for x in values) or first == second:
        raise ValueError(f"probes {codes} with readings {readings} cannot set a line")
    if read_first == read_second:
        raise ValueError("the code does not move the reading")
    code = first - read_first * (second - first) / (read_second - read_first)
    if not low <= round(code) <= high:
        raise ValueError(f"zero at code {code:.2f}, outside {low}..{high}")
    return code


def peak_to_peak_mv(t, v, window):
    """Largest less smallest value (mV) inside window."""
    t, v = _trace(t, v)
    start, stop = _window(t, window)
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 2:
        raise ValueError("window holds fewer than two points")
    return float((v[inside].max() - v[inside].min()) * 1e3)


SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[fpnumkgt])?", re.IGNORECASE)

MOS = {"sg13_lv_nmos", "sg13_lv_pmos"}
RESISTORS = {"rppd", "rsil", "rhigh"}
NO_AREA = {"cparasitic", "diodevdd_2kv", "diodevss_2kv"}

# outline of the kit's npn13G2 layout cell, which grows by 1.85 um for every extra emitter
NPN_WIDTH_UM = 6.70
NPN_PITCH_UM = 1.85
NPN_HEIGHT_UM = 7.11


def spice_number(text):
    """Value of a SPICE number such as 2u, 2e-6 or 0.5meg."""
    match = NUMBER.fullmatch(text.strip().strip("{}'\""))
    if match is None:
        raise ValueError(f"'{text}' is not a number")
    value, scale = match.groups()
    return float(value) * (SCALE[scale.lower()] if scale else 1.0)


def _statements(netlist_text):
    return netlist.statements(netlist_text)


def _device_area(name, model, parameters):
    def get(key, default=None):
        if key in parameters:
            return spice_number(parameters[key])
        if default is None:
            raise ValueError(f"{name}: {model} needs {key}=")
        return default

    # w is the total width over all fingers in this kit, so ng does not scale the area
    if model in MOS or model == "cap_cmim":
        return get("w") * get("l") * 1e12
    if model in RESISTORS:
        return get("w") * get("l") * (get("b", 0.0) + 1) * 1e12
    if model == "npn13g2":
        emitters = get("nx", 1.0)
        if emitters != int(emitters) or not 1 <= emitters <= 10:
            raise ValueError(f"{name}: Nx must be a whole number from 1 to 10, not {emitters}")
        return (NPN_WIDTH_UM + NPN_PITCH_UM * (emitters - 1)) * NPN_HEIGHT_UM
    return None


def active_area_um2(netlist_text, top=None):
    """Device area (um^2) of the top-level instances, or of subcircuit top, through the hierarchy.

    MOS and passives count w l (resistor bends add l each), an npn13G2 its layout outline,
    and wire loads and ESD diodes nothing. A line that cannot be read raises.
    """
    # statements by subcircuit
    subcircuits = {}
    toplevel = []
    current = None
    for line in _statements(netlist_text):
        tokens = line.split()
        keyword = tokens[0]
        if keyword == ".subckt":
            if current is not None:
                raise ValueError(f"nested subcircuit definition: '{line}'")
            if len(tokens) < 2 or tokens[1] in subcircuits:
                raise ValueError(f"subcircuit without a name or defined twice: '{line}'")
            current = tokens[1]
            subcircuits[current] = []
        elif keyword == ".ends":
            if current is None:
                raise ValueError("'.ends' without '.subckt'")
            current = None
        elif keyword == ".end":
            break
        elif keyword.startswith((".include", ".lib")):
            raise ValueError(f"netlist is not flat: '{line}'")
        elif keyword.startswith("."):
            continue
        elif keyword[0].isalpha():
            (toplevel if current is None else subcircuits[current]).append(tokens)
        else:
            raise ValueError(f"unreadable line: '{line}'")
    if current is not None:
        raise ValueError(f"subcircuit {current} has no '.ends'")

    # areas through the hierarchy
    areas = {}

    def cell_area(cell, path):
        if cell in path:
            raise ValueError(f"subcircuit {cell} instantiates itself")
        if cell not in areas:
            areas[cell] = sum(instance_area(tokens, path + (cell,)) for tokens in subcircuits[cell])
        return areas[cell]

    def instance_area(tokens, path):
        name = tokens[0]
        positional = [token for token in tokens[1:] if "=" not in token and token != "params:"]
        parameters = dict(token.split("=", 1) for token in tokens[1:] if "=" in token)
        if not positional:
            raise ValueError(f"{name}: no model or subcircuit name")
        model = positional[-1]
        multiplier = spice_number(parameters.get("m", "1"))
        if multiplier != int(multiplier) or multiplier < 1:
            raise ValueError(f"{name}: m must be a positive whole number")

        area = _device_area(name, model, parameters)
        if area is not None:
            return multiplier * area
        if model in NO_AREA or name[0] in "vi":
            return 0.0
        if name[0] == "x" and model in subcircuits:
            return multiplier * cell_area(model, path)
        raise ValueError(f"{name}: no area known for '{model}'")

    if top is not None:
        if top.lower() not in subcircuits:
            raise ValueError(f"no subcircuit {top}")
        return cell_area(top.lower(), ())
    if not toplevel:
        raise ValueError("netlist has no top-level instance")
    return sum(instance_area(tokens, ()) for tokens in toplevel)


def capture_margins(changes, strobes, capture, previous, end):
    """Worst setup and hold (s) of output changes against the clock edges that capture their decisions.

    Each change in [strobes[0], end) belongs to the latest strobe before it; setup runs from the change
    to that strobe's capture edge, hold from the capture edge of the decision before to the change.
    Returns the worst setup, the worst hold and the number of changes judged.
    """
    strobes = _times("strobe times", strobes)
    capture = _times("capture edges", capture)
    previous = _times("previous capture edges", previous)
    if not (strobes.shape == capture.shape == previous.shape):
        raise ValueError("strobes and capture edges differ in length")
    if np.any(np.diff(strobes) <= 0):
        raise ValueError("strobe times do not increase")
    if np.any(previous >= capture):
        raise ValueError("a capture edge lies before the edge of the decision before it")
    end = float(end)
    if not math.isfinite(end) or end <= strobes[0]:
        raise ValueError(f"end {end} lies before the first strobe")
    changes = np.asarray(changes, dtype=float).reshape(-1)
    if not np.all(np.isfinite(changes)):
        raise ValueError("change times hold NaN or infinite values")

    # decisions that the changes belong to
    changes = changes[(changes >= strobes[0]) & (changes < end)]
    if changes.size == 0:
        return math.inf, math.inf, 0
    owner = np.searchsorted(strobes, changes, side="right") - 1
    setup = capture[owner] - changes
    hold = changes - previous[owner]
    return float(setup.min()), float(hold.min()), int(changes.size)


def flip_instant(offsets, took):
    """Step offset (s) at which a decision stops taking the new level: midpoint of the tightest bracket.

    offsets are step times against the strobe; took is 1 where the decision took the level the step
    went to. Every offset that took must lie before every offset that did not, and both must occur.
    Returns the flip instant and the bracket's width.
    """
    offsets = _times("step offsets", offsets)
    took = _bits("decisions", took)
    if offsets.shape != took.shape:
        raise ValueError("offsets and decisions differ in length")
    if took.min() == took.max():
        raise ValueError("every step gave the same decision, so the flip lies outside the steps")
    early, late = offsets[took == 1].max(), offsets[took == 0].min()
    if early >= late:
        raise ValueError(f"a step at {early / PS:.1f} ps took the new level and one at {late / PS:.1f} ps did not")
    return float((early + late) / 2), float(late - early)


def output_delays(strobe_times, change_times, span):
    """Delay from each strobe to the first output change within span after it; NaN where none."""
    strobes = _times("strobe times", strobe_times)
    changes = np.sort(np.asarray(change_times, dtype=float).reshape(-1))
    if not np.all(np.isfinite(changes)):
        raise ValueError("change times hold NaN or infinite values")
    span = _positive("span", span)
    following = np.searchsorted(changes, strobes, side="right")
    delays = np.full(strobes.size, np.nan)
    found = following < changes.size
    delays[found] = changes[following[found]] - strobes[found]
    delays[delays > span] = np.nan
    return delays


def edge_time(t, v, window, swing):
    """Median time (s) that v takes to cross swing at its slope through zero, over window's crossings."""
    t, v = _trace(t, v)
    start, stop = _window(t, window)
    swing = _positive("swing", swing)
    found = crossings(t, v)
    found = found[(found >= start) & (found <= stop)]
    if found.size == 0:
        raise ValueError("window holds no zero crossing")
    slope = np.abs(np.interp(found + PS, t, v) - np.interp(found - PS, t, v)) / (2 * PS)
    if np.any(slope <= 0):
        raise ValueError("a zero crossing without slope")
    return float(np.median(swing / slope))
