# ============================================================================
# jitter.py: line jitter at full code from .noise spectra
# ============================================================================

import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .edges import DIRECTIONS, Unmeasured, crossings

BOLTZMANN       = 1.380649e-23
KELVIN          = 273.15

LOOP_BANDWIDTH  = 10e6       # Hz, lower end of every band
NYQUIST         = 100e6      # Hz, half the 200 MHz reference, upper end of the bias band
CELL_TOP        = 1e12       # Hz, upper end of the cell band
STAGES          = 15
SLEW_SPAN       = 0.1        # share of the supply over which the slew is read
CHECK_TOLERANCE = 0.05       # resistor noise against kT/C


class JitterError(Exception):
    """A spectrum, log or waveform that gives no jitter figure."""


# ---------------------------------------------------------------- spectra

def read_spectrum(path):
    """Return (frequency, density) from an ngspice wrdata file of one noise vector."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise JitterError(f"{path}: cannot be read ({error.strerror})") from None
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        words = line.split()
        try:
            row = [float(word) for word in words]
        except ValueError:
            raise JitterError(f"{path}: line {number} holds a word that is not a number") from None
        if len(row) != 2:
            raise JitterError(f"{path}: line {number} holds {len(row)} columns, not 2")
        rows.append(row)
    if len(rows) < 2:
        raise JitterError(f"{path}: holds {len(rows)} points")
    frequency, density = np.array(rows).T
    if not (np.all(np.isfinite(density)) and np.all(density >= 0)):
        raise JitterError(f"{path}: a density is negative or not finite")
    if not (frequency[0] > 0 and np.all(np.diff(frequency) > 0)):
        raise JitterError(f"{path}: frequencies do not rise from above zero")
    return frequency, density


def check_band(frequency, low, high):
    if not (frequency[0] <= low * (1 + 1e-9) and high <= frequency[-1] * (1 + 1e-9) and low < high):
        raise JitterError(f"the spectrum covers {frequency[0]:.4g} to {frequency[-1]:.4g} Hz, "
                          f"not {low:.4g} to {high:.4g} Hz")


def band_power(frequency, psd, low, high):
    """Integral of a power spectral density from low to high.

    Each interval is taken as a power law between its end points, which is
    exact for white and 1/f^n spectra on ngspice's logarithmic grid.
    """
    frequency = np.asarray(frequency, dtype=float)
    psd = np.asarray(psd, dtype=float)
    check_band(frequency, low, high)
    inside = (frequency > low) & (frequency < high)
    grid = np.concatenate([[low], frequency[inside], [high]])
    values = interpolate(frequency, psd, grid)

    f1, f2, p1, p2 = grid[:-1], grid[1:], values[:-1], values[1:]
    total = 0.0
    for a, b, pa, pb in zip(f1, f2, p1, p2):
        if pa <= 0 or pb <= 0:
            total += (pa + pb) / 2 * (b - a)
            continue
        slope = np.log(pb / pa) / np.log(b / a)
        if abs(slope + 1) < 1e-9:
            total += pa * a * np.log(b / a)
        else:
            total += pa * a / (slope + 1) * ((b / a) ** (slope + 1) - 1)
    return total


def interpolate(frequency, psd, grid):
    """Log-log interpolation, linear where a value is zero."""
    if np.all(psd > 0):
        return np.exp(np.interp(np.log(grid), np.log(frequency), np.log(psd)))
    return np.interp(grid, frequency, psd)


def window_power(frequency, psd, duration, low, high):
    """Variance of a noise current's charge over a window of this duration.

    The charge is the integral of the current over the window, so each
    frequency is weighted by sin^2(pi f T) / (pi f)^2, which tends to T^2 at
    low frequencies. A white current of one-sided density S gives S T / 2.
    """
    check_band(frequency, low, high)
    if not duration > 0:
        raise JitterError(f"window of {duration:g} s")
    # A logarithmic grid for the low end and a linear one that resolves every
    # lobe of the window.
    lobes = min((high - low) * duration, 2e4)
    grid = np.union1d(np.geomspace(low, high, 4000), np.linspace(low, high, int(64 * lobes) + 2))
    weight = np.sin(np.pi * grid * duration) ** 2 / (np.pi * grid) ** 2
    values = interpolate(np.asarray(frequency, dtype=float), np.asarray(psd, dtype=float), grid)
    return np.trapezoid(values * weight, grid)


# ---------------------------------------------------------------- transient edges

def tap_spacing(time, first, last, level, stages):
    """Stage delay from the first crossings of two taps that are stages apart."""
    def earliest(signal, name):
        found = crossings(time, signal, level)
        edges = np.sort(np.concatenate([found["rise"], found["fall"]]))
        if not edges.size:
            raise Unmeasured(f"tap {name} never crosses {level:.3f} V")
        return edges[0]
    return (earliest(last, "last") - earliest(first, "first")) / stages


def first_direction(found):
    times = {direction: found[direction][0] for direction in DIRECTIONS if found[direction].size}
    if not times:
        raise Unmeasured("no edge")
    return min(times, key=times.get)


def line_delays(time, din, output, level):
    """Return {direction: delay} from each data edge to the next output edge of its direction.

    The line must not invert. Exactly one data edge of each direction is
    expected, and exactly one output edge of each.
    """
    data = crossings(time, din, level)
    out = crossings(time, output, level)
    if first_direction(data) != first_direction(out):
        raise Unmeasured("the output's first edge is not of the first data edge's direction, "
                         "so the line inverts")
    delays = {}
    for direction in DIRECTIONS:
        if len(data[direction]) != 1 or len(out[direction]) != 1:
            raise Unmeasured(f"{len(data[direction])} data and {len(out[direction])} output "
                             f"{direction} edges, not one of each")
        delays[direction] = out[direction][0] - data[direction][0]
        if not delays[direction] > 0:
            raise Unmeasured(f"the output {direction} edge comes before its data edge")
    return delays


@dataclass
class Edge:
    slew: float        # V/s at the threshold
    level_in: float    # input voltage when the output crosses the threshold
    start: float       # output level before the edge
    duration: float    # ramp time from start to threshold at that slew


def cell_edges(time, cell_in, cell_out, threshold, vdd):
    """Return {direction: Edge} of one cell's output crossing the next gate's threshold."""
    half = SLEW_SPAN * vdd / 2
    middle = crossings(time, cell_out, threshold)
    below = crossings(time, cell_out, threshold - half)
    above = crossings(time, cell_out, threshold + half)
    edges = {}
    for direction in DIRECTIONS:
        if len(middle[direction]) != 1:
            raise Unmeasured(f"the cell output crosses {threshold:.3f} V {len(middle[direction])} "
                             f"times on {direction}, not once")
        at = middle[direction][0]
        first, second = (below, above) if direction == "rise" else (above, below)
        earlier = first[direction][first[direction] < at]
        later = second[direction][second[direction] > at]
        if not (earlier.size and later.size):
            raise Unmeasured(f"the cell output does not pass {threshold:.3f} +- {half:.3f} V on {direction}")
        slew = 2 * half / (later[0] - earlier[-1])

        opposite = middle["fall" if direction == "rise" else "rise"]
        previous = opposite[opposite < at]
        begin = previous[-1] if previous.size else time[0]
        before = cell_out[(time >= begin) & (time <= at)]
        start = before.min() if direction == "rise" else before.max()
        edges[direction] = Edge(slew, float(np.interp(at, time, cell_in)), float(start),
                                abs(threshold - start) / slew)
    return edges


# ---------------------------------------------------------------- one cell

def cell_sigma(frequency, density, current, duration, low=LOOP_BANDWIDTH, high=CELL_TOP):
    """Timing error of one cell edge, in s rms.

    density is the noise current into the held output (A/sqrt(Hz)) at the
    operating point of the crossing, and current is the current that charges
    the node there. The charge noise gathered over the ramp, divided by that
    current, is the shift of the crossing.
    """
    if not current > 0:
        raise JitterError(f"crossing current {current:g} A")
    return np.sqrt(window_power(frequency, np.square(density), duration, low, high)) / current


def stage_counts(data):
    """(rising, falling) cell outputs among the 15 stages for a data edge.

    N[0] follows the data edge and every stage inverts, so N[k] follows it
    for even k: 7 of the 15 stages on a rising data edge, 8 on a falling one.
    """
    return (7, 8) if data == "rise" else (8, 7)


def stage_sigma(cells, data):
    """Timing error of the 15 stages for a data edge, from each cell output direction."""
    rising, falling = stage_counts(data)
    return np.sqrt(rising * cells["rise"] ** 2 + falling * cells["fall"] ** 2)


# ---------------------------------------------------------------- whole line

def bias_sigma(frequency, density, low=LOOP_BANDWIDTH, high=NYQUIST):
    """Timing error from the rails' noise, given as line delay (s/sqrt(Hz))."""
    return np.sqrt(band_power(frequency, np.square(density), low, high))


def line_jitter(cells, bias):
    """Return {data direction: (total, stage part, bias part)} in s rms."""
    result = {}
    for data in DIRECTIONS:
        stage = stage_sigma(cells, data)
        result[data] = (np.hypot(stage, bias[data]), stage, bias[data])
    return result


def worse(jitter):
    """Data direction with the larger total, rising on a tie."""
    return max(DIRECTIONS, key=lambda data: (jitter[data][0], data == "rise"))


# ---------------------------------------------------------------- poly resistor check

def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def subcircuits(text):
    """Return {name: [element lines]} of every .subckt in a netlist, lower-cased."""
    blocks, current = {}, None
    for line in logical_lines(text.lower()):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0] == ".subckt":
            current = blocks.setdefault(words[1], [])
        elif words[0] == ".ends":
            current = None
        elif current is not None:
            current.append(line)
    return blocks


@dataclass(frozen=True)
class Resistor:
    path: str          # instance path as ngspice flattens it
    model: str
    width: str
    length: str


def resistors(text, top):
    """Every kit resistor under the top instances {path: subckt}, walked through the hierarchy."""
    blocks = subcircuits(text)
    found = []

    def walk(path, name, depth):
        if name not in blocks:
            raise JitterError(f"no .subckt {name} in the netlist")
        if depth > 20:
            raise JitterError(f"the hierarchy under {path} is deeper than 20")
        for line in blocks[name]:
            words = line.split()
            if not words[0].startswith("x"):
                continue
            plain = [word for word in words if "=" not in word]
            params = dict(word.split("=", 1) for word in words if "=" in word)
            child = plain[-1]
            where = f"{path}.{words[0]}"
            if child.startswith("sky130_fd_pr__res_"):
                found.append(Resistor(where, child, params.get("w", "1"), params.get("l", "1")))
            elif child in blocks:
                walk(where, child, depth + 1)

    for path, name in top.items():
        walk(path, name.lower(), 0)
    return found


def check_deck(kinds, cap):
    """Lines of a deck that runs .noise on each kind of resistor into cap farads."""
    netlist, control = [], []
    for number, resistor in enumerate(kinds, 1):
        netlist += [f"Vr{number} far{number} 0 dc 0 ac 1",
                    f"Xr{number} far{number} node{number} 0 {resistor.model} "
                    f"W={resistor.width} L={resistor.length}",
                    f"Cr{number} node{number} 0 {cap:g}"]
        control += [f"noise v(node{number}) vr{number} dec 10 1 1t",
                    "let total = onoise_total",
                    f'echo "resistor_{number} = $&total"']
    return netlist, control


def kinds(found):
    """One resistor of each model and size."""
    seen = {}
    for resistor in found:
        seen.setdefault((resistor.model, resistor.width, resistor.length), resistor)
    return list(seen.values())


def kt_over_c(temperature, cap):
    """RMS voltage of thermal noise on cap farads at temperature degrees C."""
    return np.sqrt(BOLTZMANN * (temperature + KELVIN) / cap)


def check_resistors(totals, kinds, temperature, cap):
    """Fail unless each resistor's noise on cap reads kT/C; return the ratios."""
    expected = kt_over_c(temperature, cap)
    ratios = []
    for number, resistor in enumerate(kinds, 1):
        name = f"resistor_{number}"
        if name not in totals:
            raise JitterError(f"no noise figure for {resistor.model} W={resistor.width} L={resistor.length}")
        ratio = totals[name] / expected
        if not abs(ratio - 1) <= CHECK_TOLERANCE:
            raise JitterError(f"{resistor.model} W={resistor.width} L={resistor.length} gives "
                              f"{ratio:.3f} of kT/C, so its noise is missing or wrong")
        ratios.append(ratio)
    return ratios


def check_contributions(summary, found):
    """Fail unless every resistor in the chain adds noise to the output."""
    for resistor in found:
        prefix = f"onoise_total_r.{resistor.path}."
        values = [value for name, value in summary.items() if name.startswith(prefix)]
        if not values:
            raise JitterError(f"the noise summary lists no part of {resistor.path}")
        if not (all(np.isfinite(values)) and sum(values) > 0):
            raise JitterError(f"{resistor.path} adds no noise to the output")


# ---------------------------------------------------------------- logs

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def values(text):
    """{name: value} of every "name = number" line, lower-cased; a repeated name keeps its last."""
    found = {}
    for name, value in re.findall(rf"^\s*(\S+)\s*=\s*({NUMBER})\s*$", text, re.MULTILINE):
        found[name.lower()] = float(value)
    return found
