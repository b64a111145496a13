# ============================================================================
# waveforms.py: generates the test inputs, synthetic bench raw files
# ============================================================================
# Each signal is piecewise linear, and every breakpoint is a sample, so the
# crossings and window means that the tests expect are exact.

from dataclasses import dataclass

import numpy as np

from rawfile import write_raw

VDD      = 1.8
PERIOD   = 5e-9
FIRST    = 0.5e-9        # first reference rising edge
RAMP     = 50e-12
ENABLE   = 20e-9
LOCKED   = (360e-9, 440e-9)
SUPPLY   = (440e-9, 520e-9)
STOP     = 530e-9


# ---------------------------------------------------------------- signals

def logic(rise, fall, vdd=VDD, ramp=RAMP):
    """Breakpoints of a logic signal that crosses vdd/2 at the given edges."""
    edges = sorted([(time, 1) for time in rise] + [(time, 0) for time in fall])
    level = 0.0 if not edges or edges[0][1] else vdd
    times, values = [0.0], [level]
    for time, rising in edges:
        times += [time - ramp / 2, time + ramp / 2]
        values += [level, vdd if rising else 0.0]
        level = values[-1]
    return np.array(times), np.array(values)


def clock(stop, first=FIRST, period=PERIOD):
    rise = np.arange(first, stop, period)
    return rise, rise + period / 2


def sample(signals, extra, stop):
    """Evaluate breakpoint pairs on the union of their times."""
    grid = np.unique(np.concatenate([times for times, _ in signals.values()] + [extra, [stop]]))
    grid = grid[(grid >= 0) & (grid <= stop)]
    return grid, {name: np.interp(grid, times, values) for name, (times, values) in signals.items()}


def second_order(time, start, final, begin, zeta, natural):
    """Step response from start to final that begins at begin."""
    elapsed = np.maximum(time - begin, 0.0)
    damped = natural * np.sqrt(1 - zeta ** 2)
    response = 1 - np.exp(-zeta * natural * elapsed) / np.sqrt(1 - zeta ** 2) * np.sin(
        damped * elapsed + np.arccos(zeta))
    return start + (final - start) * response


# ---------------------------------------------------------------- lock bench

@dataclass
class Direction:
    delay: float = 150e-12          # locked relative delay
    tau: float = 50e-9              # settling time constant after enable
    start: float = 0.3              # delay before enable, share of the locked delay
    dither: float = 1e-12           # peak to peak in the locked window
    supply: tuple = (3e-12, -2e-12) # shift in each half of the supply window
    zeta: float = None              # damping of a second-order approach, in place of tau
    peak: float = 60e-9             # time of its first peak after the first edge after enable


def relative_delay(reference, direction):
    delay = np.full(len(reference), direction.delay * direction.start)
    after = reference >= ENABLE
    if direction.zeta is None:
        delay[after] = direction.delay + (direction.start - 1) * direction.delay * np.exp(
            -(reference[after] - ENABLE) / direction.tau)
    else:
        natural = np.pi / direction.peak / np.sqrt(1 - direction.zeta ** 2)
        delay[after] = second_order(reference[after], direction.start * direction.delay,
                                    direction.delay, reference[after][0], direction.zeta, natural)

    # Cut the approach to the exact final value 50 ns before the locked window, so the
    # window mean is exact. The step left there is under 1.2% for tau up to 70 ns.
    delay[reference >= LOCKED[0] - 50e-9] = direction.delay

    locked = (reference >= LOCKED[0]) & (reference < LOCKED[1])
    sign = np.where(np.arange(len(reference)) % 2, 0.5, -0.5)
    delay[locked] += sign[locked] * direction.dither
    middle = (SUPPLY[0] + SUPPLY[1]) / 2
    delay[(reference >= SUPPLY[0]) & (reference < middle)] += direction.supply[0]
    delay[(reference >= middle) & (reference < SUPPLY[1])] += direction.supply[1]
    return delay


def lock_bench(path, rise=Direction(), fall=Direction(), tap_delay=PERIOD / 9.5, zeta=0.5,
               drop=(), glitch=(), swap_lanes=False, binary=True, tap_bump=0.0, alternation=0.0):
    """Write a lock bench raw file.

    drop removes the IP lane pulse that starts at each given reference rising
    edge. glitch adds a 200 ps IP lane pulse at each given time. tap_bump
    widens the tap spacing by that share at 150.5 ns, tapering over about 30 ns.
    alternation adds +-that many volts to vctrl, switching between reference
    rising edges, a period-2 mode.
    """
    ref_rise, ref_fall = clock(STOP)
    ip_rise = ref_rise + relative_delay(ref_rise, rise)
    ip_fall = ref_fall + relative_delay(ref_fall, fall)
    for time in drop:
        kept = np.abs(ref_rise - time) > PERIOD / 4
        ip_rise, ip_fall = ip_rise[kept], ip_fall[kept]
    ip_rise = np.concatenate([ip_rise, glitch])
    ip_fall = np.concatenate([ip_fall, np.add(glitch, 200e-12)])

    spacing = tap_delay * (1 + tap_bump * np.exp(-((ref_rise - 150.5e-9) / 30e-9) ** 2))
    tap_rise = ref_rise + 9 * spacing
    switch = np.arange(3e-9, STOP, 2 * PERIOD)
    signals = {
        "v(dout_ip)": logic(ip_rise, ip_fall),
        "v(dout_ref)": logic(ref_rise, ref_fall),
        "tap9": logic(tap_rise, tap_rise + PERIOD / 2),
        "tap10": logic(tap_rise + spacing, tap_rise + spacing + PERIOD / 2),
        "v(vdd_ip)": supply_wave(),
        "i(i_ip)": supply_current(ref_rise),
        "mode": logic(switch, switch + PERIOD, vdd=1.0),
    }
    if swap_lanes:
        signals["v(dout_ip)"], signals["v(dout_ref)"] = signals["v(dout_ref)"], signals["v(dout_ip)"]

    fine = np.arange(0.0, STOP, 0.25e-9)
    time, vectors = sample(signals, fine, STOP)
    mode = vectors.pop("mode")
    vectors["v(vctrl)"] = second_order(time, VDD, 0.9, ENABLE, zeta, 2 * np.pi / 100e-9) + alternation * (2 * mode - 1)
    return write_raw(path, time, vectors, binary=binary)


def supply_wave(nominal=VDD, step=25e-3, edge=200e-12):
    """Nominal supply with a 50 MHz square wave in the supply window."""
    changes = np.arange(SUPPLY[0], SUPPLY[1] + 1e-12, 10e-9)
    targets = [nominal + step * (1 if number % 2 == 0 else -1) for number in range(len(changes) - 1)]
    targets.append(nominal)
    times, values = [0.0], [nominal]
    for change, target in zip(changes, targets):
        times += [change, change + edge]
        values += [values[-1], target]
    return np.array(times), np.array(values)


def supply_current(reference, base=1e-3, peak=1e-3):
    """Base current plus a 150 ps-wide trapezoid after each reference rising edge.

    The mean over whole periods is base + peak * 150 ps / 5 ns = 1.03 mA.
    """
    times, values = [0.0], [base]
    for edge in reference:
        times += [edge, edge + 50e-12, edge + 150e-12, edge + 200e-12]
        values += [base, base + peak, base + peak, base]
    return np.array(times), np.array(values)


# ---------------------------------------------------------------- start-up bench

def startup_bench(path, tap_delay, supply=VDD, stop=750e-9):
    ref_rise, _ = clock(stop)
    tap_rise = ref_rise + 9 * tap_delay
    signals = {
        "tap9": logic(tap_rise, tap_rise + PERIOD / 2),
        "tap10": logic(tap_rise + tap_delay, tap_rise + tap_delay + PERIOD / 2),
        "v(vdd_ip)": (np.array([0.0, 1e-9]), np.array([supply, VDD])),
    }
    time, vectors = sample(signals, np.array([]), stop)
    return write_raw(path, time, vectors)


def write_lanes(path, ip, ref, stop):
    """Write the IP and code-0 lane outputs, each (rise, fall), on a steady supply."""
    signals = {
        "v(dout_ip)": logic(*ip),
        "v(dout_ref)": logic(*ref),
        "v(vdd_ip)": (np.array([0.0]), np.array([VDD])),
    }
    time, vectors = sample(signals, np.array([]), stop)
    return write_raw(path, time, vectors)


# ---------------------------------------------------------------- linearity bench

def linearity_bench(path, rise_levels, fall_levels, start=100e-9, hold=20e-9, drop=(), latency=0.0):
    """Write a code sweep: code k holds from start + k * hold with the given delays.

    latency is added to every delay, as when the reference is the lane's input.
    """
    stop = start + len(rise_levels) * hold + 10e-9
    ref_rise, ref_fall = clock(stop)

    def delay(reference, levels):
        code = np.clip(np.floor((reference - start) / hold).astype(int), 0, len(levels) - 1)
        return np.asarray(levels)[code] + latency

    ip_rise = ref_rise + delay(ref_rise, rise_levels)
    ip_fall = ref_fall + delay(ref_fall, fall_levels)
    for time in drop:
        kept = np.abs(ref_rise - time) > PERIOD / 4
        ip_rise, ip_fall = ip_rise[kept], ip_fall[kept]

    return write_lanes(path, (ip_rise, ip_fall), (ref_rise, ref_fall), stop)


# ---------------------------------------------------------------- code change bench

def code_change_bench(path, cycles=38, latency=4.2e-9, glitch=(), drop=(), invert=False, quiet=17.5e-9):
    """Write a DIN burst and the lane output that follows it.

    glitch adds a DOUT pulse (start, width) inside a high half-period, drop
    removes the DOUT pulse launched by the DIN rising edge at each given time.
    """
    din_rise = 30e-9 + PERIOD * np.arange(cycles)
    din_fall = din_rise + PERIOD / 2
    out_rise, out_fall = din_rise + latency, din_fall + latency
    for time in drop:
        kept = np.abs(din_rise - time) > PERIOD / 4
        out_rise, out_fall = out_rise[kept], out_fall[kept]
    # A glitch inside a high half-period is a short low pulse.
    out_fall = np.concatenate([out_fall, [start for start, _ in glitch]])
    out_rise = np.concatenate([out_rise, [start + width for start, width in glitch]])
    if invert:
        out_rise, out_fall = out_fall, out_rise
    stop = din_fall[-1] + quiet
    signals = {
        "v(din)": logic(din_rise, din_fall),
        "v(dout)": logic(out_rise, out_fall, ramp=20e-12),
        "v(vdd_ip)": (np.array([0.0]), np.array([VDD])),
    }
    time, vectors = sample(signals, np.array([]), stop)
    return write_raw(path, time, vectors)


# ---------------------------------------------------------------- held-bias bench

HELD_PERIOD  = 5.4e-9
HELD_FLAT    = (150e-9, 200e-9)
HELD_RIPPLE  = (200e-9, 400e-9)
HELD_LATENCY = 6.2e-9


def held_bench(path, rise_delay, fall_delay, rise_shifts=(), fall_shifts=(), drop=()):
    """Write two lanes fed by one data clock unrelated to the reference.

    The code-0 lane follows each data edge by a fixed latency and the IP lane
    follows it by the given relative delay. Each (time, seconds) of the shifts
    moves the IP edge of that direction nearest the time, and drop removes the
    rising IP edge nearest each time.
    """
    stop = HELD_RIPPLE[1] + 10e-9
    data_rise, data_fall = clock(stop - HELD_LATENCY, first=3.3e-9, period=HELD_PERIOD)
    ref_rise, ref_fall = data_rise + HELD_LATENCY, data_fall + HELD_LATENCY
    ip_rise, ip_fall = ref_rise + rise_delay, ref_fall + fall_delay
    for edges, shifts in ((ip_rise, rise_shifts), (ip_fall, fall_shifts)):
        for at, shift in shifts:
            edges[np.argmin(np.abs(edges - at))] += shift
    for at in drop:
        ip_rise = ip_rise[np.abs(ip_rise - at) > HELD_PERIOD / 4]
    return write_lanes(path, (ip_rise, ip_fall), (ref_rise, ref_fall), stop)
