# ============================================================================
# inl.py: stage steps of mismatched lanes and INL of the model
# ============================================================================

import csv

import numpy as np

from .edges import DIRECTIONS, Unmeasured, crossings

CODES = 16


# ---------------------------------------------------------------- stage steps

def code_delays(time, din, out, threshold, first_rise, period):
    """Delay of each code's rising and falling data edge, {direction: 16 values}."""
    entering = crossings(time, din, threshold)
    leaving = crossings(time, out, threshold)
    result = {}
    for direction, offset in zip(DIRECTIONS, (0.0, period / 2)):
        delays = []
        for code in range(CODES):
            nominal = first_rise + offset + code * period
            near = entering[direction][np.abs(entering[direction] - nominal) < period / 4]
            if len(near) != 1:
                raise Unmeasured(f"{len(near)} {direction} data edges near {nominal * 1e9:.2f} ns")
            after = leaving[direction][(leaving[direction] > near[0]) & (leaving[direction] < near[0] + period)]
            if len(after) != 1:
                raise Unmeasured(f"{len(after)} {direction} lane edges after the data edge at {near[0] * 1e9:.2f} ns")
            delays.append(after[0] - near[0])
        result[direction] = np.array(delays)
    return result


def stage_spread(steps):
    """Relative sigma of the stage steps of each direction, and their correlation.

    steps is {direction: array of lanes x 15}. Each lane's steps are read
    against the lane's own mean, so a lane's gain error, which moves every
    stage alike and no INL, stays out of the spread.
    """
    errors = {}
    for direction in DIRECTIONS:
        values = np.asarray(steps[direction], dtype=float)
        if values.ndim != 2 or values.shape[1] != CODES - 1:
            raise Unmeasured(f"{direction} steps are not lanes x {CODES - 1}")
        if np.any(values <= 0):
            raise Unmeasured(f"a {direction} step is not positive, so the lane is not monotonic")
        errors[direction] = (values / values.mean(axis=1, keepdims=True) - 1).ravel()
    sigma = {direction: float(np.std(errors[direction], ddof=1)) for direction in DIRECTIONS}
    correlation = float(np.corrcoef(errors["rise"], errors["fall"])[0, 1])
    return sigma, correlation


def draw_errors(sigma, correlation, samples, seed):
    """Relative step errors, samples x 30, rising stages 1 to 15 then falling."""
    generator = np.random.default_rng(seed)
    shared = generator.standard_normal((samples, CODES - 1))
    own = generator.standard_normal((samples, CODES - 1))
    rise = sigma["rise"] * shared
    fall = sigma["fall"] * (correlation * shared + np.sqrt(max(0.0, 1 - correlation ** 2)) * own)
    return np.hstack([rise, fall])


# ---------------------------------------------------------------- INL

def endpoint_inl(delays):
    """Largest absolute INL in LSB against the line through codes 0 and 15."""
    relative = np.asarray(delays, dtype=float) - delays[0]
    lsb = relative[-1] / (CODES - 1)
    if not lsb > 0:
        raise Unmeasured("the full-code delay is not above the code-0 delay")
    return float(np.max(np.abs(relative - lsb * np.arange(CODES))) / lsb)


def read_model_delays(path, samples):
    """{direction: samples x 16 delays in ps} from the model's delay file."""
    table = {direction: np.full((samples, CODES), np.nan) for direction in DIRECTIONS}
    with open(path, newline="") as handle:
        rows = csv.reader(handle)
        if next(rows, None) != ["sample", "code", "level", "delay_ps"]:
            raise Unmeasured(f"{path} has no delay header")
        for row in rows:
            try:
                sample, code, level, delay = int(row[0]), int(row[1]), int(row[2]), float(row[3])
            except (ValueError, IndexError):
                raise Unmeasured(f"{path}: unreadable line {row}") from None
            if not (0 <= sample < samples and 0 <= code < CODES and level in (0, 1)):
                raise Unmeasured(f"{path}: line out of range {row}")
            direction = "rise" if level == 1 else "fall"
            if not np.isnan(table[direction][sample, code]):
                raise Unmeasured(f"{path}: sample {sample} code {code} {direction} appears twice")
            table[direction][sample, code] = delay
    for direction in DIRECTIONS:
        if np.isnan(table[direction]).any():
            raise Unmeasured(f"{path} misses {direction} delays")
    return table
