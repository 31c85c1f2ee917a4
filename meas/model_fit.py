#------------------------------------------------------------------------------
# model_fit.py  Channel model parameters from block-bench data
#------------------------------------------------------------------------------
"""Pure functions that turn the model's block benches into its parameters."""

import math

from .figures import BadData

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
KELVIN = 273.15

FIT_STEPS = 200
SLOPE_RANGE = (1.0, 3.0)
ALPHA_RANGE = (1.5, 3.0)
FIT_LIMIT_PCT = 1.0

# Order of the parameter file, as model/ph_channel.sv reads it.
PARAMETERS = [
    ("temp_c", "temperature, C"),
    ("vref", "reference electrode, V"),
    ("site_beta", "site transconductance factor, A/V^2"),
    ("site_vth", "site threshold, V"),
    ("site_alpha", "site overdrive exponent"),
    ("site_theta", "site mobility reduction, 1/V"),
    ("site_n", "site weak-inversion slope factor"),
    ("m1_current", "M1 with NODE at VDSREF, A"),
    ("vgp", "M2 gate, V"),
    ("m2_beta", "M2 transconductance factor, A/V^2"),
    ("m2_vth", "M2 threshold as a source-gate voltage, V"),
    ("m2_alpha", "M2 overdrive exponent"),
    ("m2_theta", "M2 mobility reduction, 1/V"),
    ("m2_n", "M2 weak-inversion slope factor"),
    ("dac_pedestal", "net DAC current into NODE at code 0, A"),
    ("dac_w0", "current bit 0 takes from NODE, A"),
    ("dac_w1", "current bit 1 takes from NODE, A"),
    ("dac_w2", "current bit 2 takes from NODE, A"),
    ("dac_w3", "current bit 3 takes from NODE, A"),
    ("dac_w4", "current bit 4 takes from NODE, A"),
    ("dac_w5", "current bit 5 takes from NODE, A"),
    ("cmp_offset", "static comparator offset at OUTI, V"),
    ("cmp_dynamic", "dynamic comparator offset at the clock edge, V"),
    ("keeper_level", "OUT while the keeper holds NODE, V"),
    ("outi_high", "highest OUTI the OTA drives, V"),
]


# ---- Device equation ----------------------------------------------------------

def thermal_voltage(temp_c):
    return BOLTZMANN * (temp_c + KELVIN) / CHARGE


def drain_current(beta, vth, alpha, theta, n, drive, temp_c):
    """Alpha-power law with mobility reduction and a smooth weak-inversion edge, as in the model."""
    width = 2.0 * n * thermal_voltage(temp_c)
    if drive - vth > 40.0 * width:
        overdrive = drive - vth
    else:
        overdrive = width * math.log1p(math.exp((drive - vth) / width))
    return 0.5 * beta * overdrive ** alpha / (1.0 + theta * overdrive)


# ---- Fit ------------------------------------------------------------------------

def _solve(matrix, vector):
    """Gaussian elimination with partial pivoting on a small dense system."""
    size = len(vector)
    rows = [list(matrix[index]) + [vector[index]] for index in range(size)]
    for column in range(size):
        pivot = max(range(column, size), key=lambda row: abs(rows[row][column]))
        if abs(rows[pivot][column]) < 1e-300:
            raise BadData("singular fit matrix")
        rows[column], rows[pivot] = rows[pivot], rows[column]
        for row in range(column + 1, size):
            factor = rows[row][column] / rows[column][column]
            for index in range(column, size + 1):
                rows[row][index] -= factor * rows[column][index]
    solution = [0.0] * size
    for row in reversed(range(size)):
        total = rows[row][size] - sum(rows[row][index] * solution[index] for index in range(row + 1, size))
        solution[row] = total / rows[row][row]
    return solution


# The fit works on ln(beta), vth, alpha, theta and n. The last three have bounds.
BOUNDS = [(-math.inf, math.inf), (-math.inf, math.inf), ALPHA_RANGE, (0.0, math.inf), SLOPE_RANGE]


def _device(vector):
    return [math.exp(vector[0])] + list(vector[1:])


def _residuals(vector, drive, current, temp_c, floor):
    values = _device(vector)
    return [(drain_current(*values, x, temp_c) - y) / (abs(y) + floor) for x, y in zip(drive, current)]


def _cost(residuals):
    return sum(value * value for value in residuals)


def _first_guess(drive, current):
    """Threshold and beta from the steepest chord of sqrt(I) against the drive."""
    best = None
    for index in range(1, len(drive)):
        step = drive[index] - drive[index - 1]
        if step <= 0:
            raise BadData("the drive must rise from point to point")
        slope = (math.sqrt(max(current[index], 0.0)) - math.sqrt(max(current[index - 1], 0.0))) / step
        if best is None or slope > best[0]:
            best = (slope, index)
    slope, index = best
    if slope <= 0:
        raise BadData("the current does not rise with the drive")
    vth = drive[index] - math.sqrt(max(current[index], 0.0)) / slope
    return [math.log(2.0 * slope * slope), vth, 2.0, 0.05, 1.3]


def fit_device(drive, current, temp_c, floor):
    """Least-squares fit of drain_current to I(drive), relative to |I| + floor.

    Returns beta, vth, alpha, theta and n, and the rms error in percent. A
    damped Gauss-Newton (Levenberg-Marquardt) search, bounded by FIT_STEPS.
    """
    if len(drive) != len(current) or len(drive) < 8:
        raise BadData("a device fit needs at least eight points")
    if floor <= 0:
        raise BadData("the fit floor must be positive")
    vector = _first_guess(drive, current)
    residuals = _residuals(vector, drive, current, temp_c, floor)
    cost = _cost(residuals)
    damping = 1e-3
    size = len(vector)
    for _ in range(FIT_STEPS):
        # Jacobian by forward differences, one column per parameter
        columns = []
        for index in range(size):
            step = 1e-7 * max(abs(vector[index]), 1e-2)
            moved = list(vector)
            moved[index] += step
            shifted = _residuals(moved, drive, current, temp_c, floor)
            columns.append([(after - before) / step for after, before in zip(shifted, residuals)])
        gradient = [sum(a * r for a, r in zip(column, residuals)) for column in columns]

        # A parameter on its bound that the gradient pushes outwards stays there.
        free = [index for index in range(size)
                if not (vector[index] <= BOUNDS[index][0] and gradient[index] > 0)
                and not (vector[index] >= BOUNDS[index][1] and gradient[index] < 0)]
        normal = [[sum(a * b for a, b in zip(columns[row], columns[column])) for column in free] for row in free]
        improved = False
        for _ in range(20):
            damped = [[normal[row][column] * (1.0 + damping if row == column else 1.0) for column in range(len(free))]
                      for row in range(len(free))]
            step = _solve(damped, [-gradient[index] for index in free])
            trial = list(vector)
            for index, delta in zip(free, step):
                trial[index] = min(max(vector[index] + delta, BOUNDS[index][0]), BOUNDS[index][1])
            trial_residuals = _residuals(trial, drive, current, temp_c, floor)
            trial_cost = _cost(trial_residuals)
            if trial_cost < cost:
                improved = cost - trial_cost > 1e-12 * cost
                vector, residuals, cost = trial, trial_residuals, trial_cost
                damping = max(damping / 3.0, 1e-12)
                break
            damping *= 4.0
        if not improved:
            break
    rms_pct = 100.0 * math.sqrt(cost / len(drive))
    return _device(vector), rms_pct


# ---- Readout ---------------------------------------------------------------------

def keeper_level(outi, current):
    """OUTI at which the current into NODE first rises through zero: the keeper carries M1's current."""
    if len(outi) != len(current) or len(outi) < 2:
        raise BadData("keeper data of unequal or short length")
    if any(after <= before for before, after in zip(outi, outi[1:])):
        raise BadData("OUTI must rise from point to point")
    for index in range(1, len(outi)):
        if current[index - 1] < 0.0 <= current[index]:
            share = -current[index - 1] / (current[index] - current[index - 1])
            return outi[index - 1] + share * (outi[index] - outi[index - 1])
    raise BadData("the current into NODE never rises through zero")


def m2_points(outi, current, vgp, m1, low, high):
    """M2's source-gate voltage and current (the current into NODE less M1's) for OUTI from low to high."""
    if len(outi) != len(current):
        raise BadData("M2 data of unequal length")
    points = [(value - vgp, total - m1) for value, total in zip(outi, current) if low <= value <= high]
    if len(points) < 8:
        raise BadData("fewer than eight M2 points in the fit range")
    return [point[0] for point in points], [point[1] for point in points]


# ---- DAC -------------------------------------------------------------------------

def dac_weights(code, current):
    """Pedestal, six bit weights and the worst superposition error of the 64 codes, all in A.

    The current is the net DAC current into NODE, so every set bit lowers it.
    """
    if len(code) != 64 or len(current) != 64:
        raise BadData(f"the DAC sweep holds {len(code)} codes, expected 64")
    if [round(value) for value in code] != list(range(64)) or any(abs(value - round(value)) > 1e-6 for value in code):
        raise BadData("the DAC sweep is not codes 0 to 63 in order")
    pedestal = current[0]
    weights = [pedestal - current[1 << bit] for bit in range(6)]
    if any(weight <= 0 for weight in weights):
        raise BadData("a DAC bit does not lower the current into NODE")
    worst = max(abs(pedestal - sum(weights[bit] for bit in range(6) if number >> bit & 1) - current[number])
                for number in range(64))
    return pedestal, weights, worst


# ---- Comparison --------------------------------------------------------------------

def gain_error_pct(model, transistor):
    """Absolute difference of the model's gain from the transistors', in percent of the latter."""
    if transistor <= 0:
        raise BadData("the transistor gain must be positive")
    return 100.0 * abs(model - transistor) / transistor


# ---- Parameter file ------------------------------------------------------------------

def write_params(path, values, header):
    """One 'name value' line for each parameter, in the model's order, under '#' header lines."""
    missing = [name for name, _ in PARAMETERS if name not in values]
    extra = sorted(set(values) - {name for name, _ in PARAMETERS})
    if missing or extra:
        raise BadData(f"parameters missing {missing}, unknown {extra}")
    width = max(len(name) for name, _ in PARAMETERS)
    lines = [f"# {line}" for line in header]
    for name, meaning in PARAMETERS:
        if not math.isfinite(values[name]):
            raise BadData(f"{name} is not finite")
        lines.append(f"{name:<{width}}  {values[name]:<16.9g}  # {meaning}")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def read_params(path):
    """The parameter file as a dict, with the model's rules: every name once, nothing else."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise BadData(f"{path}: {error.strerror}") from None
    known = {name for name, _ in PARAMETERS}
    values = {}
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split("#", 1)[0].split()
        if not fields:
            continue
        if len(fields) != 2:
            raise BadData(f"{path}:{number}: expected 'name value'")
        name, field = fields
        if name not in known:
            raise BadData(f"{path}:{number}: unknown parameter {name}")
        if name in values:
            raise BadData(f"{path}:{number}: {name} given twice")
        try:
            values[name] = float(field)
        except ValueError:
            raise BadData(f"{path}:{number}: {field!r} is not a number") from None
    missing = [name for name, _ in PARAMETERS if name not in values]
    if missing:
        raise BadData(f"{path}: no value for {', '.join(missing)}")
    return values
