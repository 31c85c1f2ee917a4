#------------------------------------------------------------------------------
# figures.py  Readout figures from bench data
#------------------------------------------------------------------------------
"""Pure functions that turn bench data into the channel's figures."""

import math

REGULATION_V = 0.010
RAIL_MARGIN_V = 0.1
NOT_RUN = 1e29


class BadData(Exception):
    """Bench data that is missing, garbled or of the wrong shape."""


# ---- Reading ----------------------------------------------------------------

def read_table(path, names):
    """Columns of an ngspice wrdata file written with wr_vecnames and wr_singlescale."""
    lines = _split_lines(path)
    if len(lines) < 2:
        raise BadData(f"{path}: no data rows")
    header = lines[0]
    missing = [name for name in names if name not in header]
    if missing:
        raise BadData(f"{path}: no column {', '.join(missing)}")
    columns = {name: [] for name in header}
    for number, row in enumerate(lines[1:], 2):
        if len(row) != len(header):
            raise BadData(f"{path}:{number}: {len(row)} fields, expected {len(header)}")
        for name, field in zip(header, row):
            columns[name].append(_number(field, path, number))
    return {name: columns[name] for name in names}


def read_values(path):
    """Lines of 'key value' written by a deck's echo."""
    values = {}
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise BadData(f"{path}: {error.strerror}") from None
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 2:
            raise BadData(f"{path}:{number}: expected 'key value', got {line!r}")
        if fields[0] in values:
            raise BadData(f"{path}:{number}: {fields[0]} given twice")
        values[fields[0]] = _number(fields[1], path, number)
    if not values:
        raise BadData(f"{path}: empty")
    return values


def read_rows(path, names):
    """Lines of whitespace-separated numbers under a header line that holds exactly the names."""
    lines = _split_lines(path)
    if not lines or lines[0] != list(names):
        raise BadData(f"{path}: the header is not {' '.join(names)}")
    if len(lines) < 2:
        raise BadData(f"{path}: no data rows")
    rows = []
    for number, fields in enumerate(lines[1:], 2):
        if len(fields) != len(names):
            raise BadData(f"{path}:{number}: {len(fields)} fields, expected {len(names)}")
        rows.append({name: _number(field, path, number) for name, field in zip(names, fields)})
    return rows


def _split_lines(path):
    """The non-blank lines of a file, split at white space."""
    try:
        with open(path) as handle:
            return [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise BadData(f"{path}: {error.strerror}") from None


def _number(field, path, number):
    try:
        value = float(field)
    except ValueError:
        raise BadData(f"{path}:{number}: {field!r} is not a number") from None
    if not math.isfinite(value):
        raise BadData(f"{path}:{number}: {field!r} is not finite")
    return value


def measured(values, *keys):
    """The named values, each of which a deck preset to 1e30 before its measure ran."""
    found = []
    for key in keys:
        if key not in values:
            raise BadData(f"no value {key}")
        if abs(values[key]) >= NOT_RUN:
            raise BadData(f"the measure of {key} did not run")
        found.append(values[key])
    return found


def read_margins(path):
    """Rows of 'ph device vds vdss' under that header, the device a name."""
    lines = _split_lines(path)
    if not lines or lines[0] != ["ph", "device", "vds", "vdss"]:
        raise BadData(f"{path}: the header is not ph device vds vdss")
    rows = []
    for number, fields in enumerate(lines[1:], 2):
        if len(fields) != 4:
            raise BadData(f"{path}:{number}: {len(fields)} fields, expected 4")
        rows.append((_number(fields[0], path, number), fields[1],
                     _number(fields[2], path, number), _number(fields[3], path, number)))
    if not rows:
        raise BadData(f"{path}: no data rows")
    return rows


def worst_margin(rows):
    """Smallest Vds - Vdsat of the rows, with the pH and device where it occurs."""
    if not rows:
        raise BadData("no saturation rows")
    ph, device, vds, vdss = min(rows, key=lambda row: row[2] - row[3])
    return vds - vdss, ph, device


# ---- Loop state ---------------------------------------------------------------

def regulated(node, vdsref, outi, vdd, vk):
    """True at each point where NODE is within 10 mV of VDSREF, OUTI is off both rails and above VK.

    Below VK the keeper can carry NODE's current with M2 off, which holds NODE
    at VDSREF without a reading, so such a point does not count as regulated.
    """
    if not (len(node) == len(vdsref) == len(outi) == len(vk)) or not node:
        raise BadData("regulation data of unequal or zero length")
    return [abs(n - r) <= REGULATION_V and RAIL_MARGIN_V < o < vdd - RAIL_MARGIN_V and o > k
            for n, r, o, k in zip(node, vdsref, outi, vk)]


# ---- Transfer -----------------------------------------------------------------

def endpoints(ph, values, low=4.0, high=10.0):
    """Values at pH low and high, which must be sweep points."""
    found = {}
    for target in (low, high):
        hits = [value for p, value in zip(ph, values) if abs(p - target) < 1e-6]
        if len(hits) != 1:
            raise BadData(f"pH {target} is not one point of the sweep")
        found[target] = hits[0]
    return found[low], found[high]


def gain(ph, out, gate):
    """End-point gain from surface potential to OUT over pH 4 to 10.

    The sensor gate is VREF - Voff - psi, so OUT must rise with the gate. A
    readout of the wrong polarity gives a negative gain.
    """
    out_low, out_high = endpoints(ph, out)
    gate_low, gate_high = endpoints(ph, gate)
    if gate_high == gate_low:
        raise BadData("the sensor gate does not move with pH")
    return (out_high - out_low) / (gate_high - gate_low)


def sensitivity_mv_ph(ph, out):
    """End-point output slope over pH 4 to 10, positive where OUT falls as pH rises."""
    out_low, out_high = endpoints(ph, out)
    return (out_low - out_high) / 6.0 * 1e3


def nonlinearity_pct(x, y):
    """Largest deviation of y from the line through its first and last points, in % of the span."""
    if len(x) != len(y) or len(x) < 3:
        raise BadData("nonlinearity needs at least three points")
    span = y[-1] - y[0]
    if span == 0 or x[-1] == x[0]:
        raise BadData("nonlinearity of a flat curve")
    slope = span / (x[-1] - x[0])
    worst = max(abs(value - (y[0] + slope * (position - x[0]))) for position, value in zip(x, y))
    return 100.0 * worst / abs(span)


def regulated_range(ph, flags):
    """Lowest and highest pH of the regulated run that contains pH 7."""
    if not any(flags):
        return None
    pairs = sorted(zip(ph, flags))
    middle = min(range(len(pairs)), key=lambda index: abs(pairs[index][0] - 7.0))
    if not pairs[middle][1]:
        return None
    low = high = middle
    while low > 0 and pairs[low - 1][1]:
        low -= 1
    while high < len(pairs) - 1 and pairs[high + 1][1]:
        high += 1
    return pairs[low][0], pairs[high][0]


# ---- pH errors ----------------------------------------------------------------

def error_ph(value, reference, sensitivity_v_per_ph):
    if sensitivity_v_per_ph <= 0:
        raise BadData("a sensitivity must be positive")
    return abs(value - reference) / sensitivity_v_per_ph


def worst_error_ph(values, reference, sensitivity_v_per_ph):
    """Largest pH error of several readings against one reference."""
    if not values:
        raise BadData("no readings")
    return max(error_ph(value, reference, sensitivity_v_per_ph) for value in values)


# ---- Loop margins ---------------------------------------------------------------

def phase_margin(phase_at_crossover):
    """Phase margin from the loop phase in degrees at the unity-gain crossover, 0 at DC."""
    return 180.0 + phase_at_crossover


def gain_margin(gain_at_180_db=None, last_db=None):
    """Gain margin in dB at the -180 degree crossing, or a lower bound from the end of the sweep."""
    if gain_at_180_db is not None:
        return -gain_at_180_db
    if last_db is None:
        raise BadData("no gain at -180 degrees and no end of sweep")
    return -last_db
