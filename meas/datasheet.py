#------------------------------------------------------------------------------
# datasheet.py  Curves and offset table of the datasheet
#------------------------------------------------------------------------------
"""Usage: python3 -m meas.datasheet RUN OFFSETS OUTDIR

RUN holds spec/BENCH/CORNER folders of the transfer, drift and settle benches,
OFFSETS those of the offsets bench, both as signoff sim leaves them. Prints the
offset table and writes the PNGs into OUTDIR."""

import os
import sys

from . import figures
from .figures import BadData
from .post import GRID_FIELDS, SWEEP

CORNERS = ["tt", "ss_cold", "ff_hot"]
GAIN_MIN = 2.7
INL_MAX = 1.0
SETTLE_WAVE = ["time", "v(out)"]


# ---- Offset sweep ---------------------------------------------------------------

def read_offsets(folder):
    """Offset, code and trimmed transfer of every sensor of one offsets run."""
    rows = figures.read_rows(os.path.join(folder, "offsets.dat"), ["index", "voff", "code"])
    if not rows:
        raise BadData(f"{folder}/offsets.dat: no sensors")
    sensors = []
    for row in rows:
        table = figures.read_table(os.path.join(folder, f"offsets_{int(row['index'])}.txt"), SWEEP)
        sensors.append({"voff": row["voff"], "code": row["code"], "table": table})
    return sensors


def offset_figures(sensor):
    """Gain, nonlinearity and regulated pH range of one trimmed sensor.

    Gain and nonlinearity are given only where the loop regulates from pH 4
    to 10, and are None otherwise.
    """
    table = sensor["table"]
    flags = figures.regulated(table["v(xch.node)"], table["v(xch.xread.vdsref)"], table["v(xch.outi)"],
                              min(table["v(vdd)"]), table["v(xch.xread.vk)"])
    ph, out, gate = table["v-sweep"], table["v(out)"], table["v(xs0.gs)"]
    span = figures.regulated_range(ph, flags)
    result = {"voff": sensor["voff"], "code": sensor["code"], "range": span, "gain": None, "inl": None}
    if span == (4.0, 10.0):
        result["gain"] = figures.gain(ph, out, gate)
        result["inl"] = figures.nonlinearity_pct(gate, out)
    return result


def holds(result):
    return (result["gain"] is not None and result["gain"] >= GAIN_MIN and result["inl"] <= INL_MAX)


def offset_window(results_by_corner):
    """Widest run of sweep offsets around 0 in which every corner holds gain and nonlinearity.

    Returns (lowest, highest) offset in V, or None where the nominal sensor
    itself misses a row. Every corner must hold the same offsets.
    """
    offsets = None
    passing = {}
    for corner, results in results_by_corner.items():
        these = sorted(round(result["voff"], 6) for result in results)
        if offsets is None:
            offsets = these
        elif these != offsets:
            raise BadData(f"{corner} holds offsets {these}, not {offsets}")
        for result in results:
            key = round(result["voff"], 6)
            passing[key] = passing.get(key, True) and holds(result)
    if not offsets or 0.0 not in offsets:
        raise BadData("the sweep holds no zero offset")
    middle = offsets.index(0.0)
    if not passing[0.0]:
        return None
    low = high = middle
    while low > 0 and passing[offsets[low - 1]]:
        low -= 1
    while high < len(offsets) - 1 and passing[offsets[high + 1]]:
        high += 1
    return offsets[low], offsets[high]


# ---- Drift grid ------------------------------------------------------------------

def drift_grid(folder):
    """pH-7 reading change at each supply and temperature against 3.3 V and 27 C.

    Positive where the channel reads a higher pH, so where OUT has fallen.
    """
    table, flags = sensitivity_sweep(folder)
    if not all(flags):
        raise BadData(f"{folder}: the loop does not regulate over pH 4 to 10")
    sensitivity = figures.sensitivity_mv_ph(table["v-sweep"], table["v(out)"]) * 1e-3
    if sensitivity <= 0:
        raise BadData(f"{folder}: OUT does not fall as pH rises")
    rows = figures.read_rows(os.path.join(folder, "drift_grid.dat"), GRID_FIELDS)
    base = [row["out"] for row in rows if (row["vdd"], row["temp"]) == (3.3, 27)]
    if len(base) != 1:
        raise BadData(f"{folder}/drift_grid.dat: no single point at 3.3 V and 27 C")
    return [(row["vdd"], row["temp"], (base[0] - row["out"]) / sensitivity) for row in rows]


def sensitivity_sweep(folder):
    table = figures.read_table(os.path.join(folder, "drift_sens.txt"), SWEEP)
    flags = figures.regulated(table["v(xch.node)"], table["v(xch.xread.vdsref)"], table["v(xch.outi)"],
                              min(table["v(vdd)"]), table["v(xch.xread.vk)"])
    return table, flags


# ---- Plots -------------------------------------------------------------------------

def _pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def _save(plt, figure, outdir, name):
    path = os.path.join(outdir, name)
    figure.tight_layout()
    figure.savefig(path, dpi=80)
    plt.close(figure)
    print(f"datasheet: {path}")


def plot_transfer(transfers, outdir):
    plt = _pyplot()
    figure, (left, right) = plt.subplots(1, 2, figsize=(8.0, 3.2))
    for corner, table in transfers.items():
        ph, out, gate = table["v-sweep"], table["v(out)"], table["v(xs0.gs)"]
        left.plot(ph, out, label=corner)
        slope = (out[-1] - out[0]) / (gate[-1] - gate[0])
        bow = [100.0 * (value - (out[0] + slope * (position - gate[0]))) / abs(out[-1] - out[0])
               for position, value in zip(gate, out)]
        right.plot(ph, bow, label=corner)
    left.set_xlabel("pH")
    left.set_ylabel("OUT (V)")
    left.set_title("Trimmed transfer", fontsize=9)
    right.set_xlabel("pH")
    right.set_ylabel("% of span")
    right.set_title("Deviation from the end-point line", fontsize=9)
    for axes in (left, right):
        axes.grid(True, alpha=0.3)
        axes.legend(fontsize=7)
    _save(plt, figure, outdir, "datasheet_transfer.png")


def plot_drift(grids, outdir):
    plt = _pyplot()
    figure, axes = plt.subplots(1, len(grids), figsize=(8.0, 2.8), sharey=True)
    for panel, (corner, grid) in zip(axes, grids.items()):
        for supply in (3.0, 3.3, 3.6):
            points = sorted((celsius, change) for vdd, celsius, change in grid if vdd == supply)
            panel.plot([p[0] for p in points], [p[1] for p in points], marker="o", label=f"{supply:.1f} V")
        panel.set_title(corner, fontsize=9)
        panel.set_xlabel("temperature (C)")
        panel.grid(True, alpha=0.3)
    axes[0].set_ylabel("pH-7 reading change (pH)")
    axes[0].legend(fontsize=7)
    _save(plt, figure, outdir, "datasheet_drift.png")


def plot_settle(waves, outdir):
    plt = _pyplot()
    figure, axes = plt.subplots(figsize=(6.0, 3.0))
    for corner, table in waves.items():
        axes.plot([t * 1e6 for t in table["time"]], table["v(out)"], label=corner)
    axes.set_xlabel("time (us)")
    axes.set_ylabel("OUT (V)")
    axes.set_title("Site switch from pH 4 to pH 10 at 10 us and back at 50 us, 10 pF", fontsize=9)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7)
    _save(plt, figure, outdir, "datasheet_settle.png")


def plot_offsets(results_by_corner, outdir):
    plt = _pyplot()
    figure, (left, right) = plt.subplots(1, 2, figsize=(8.0, 3.0))
    for corner, results in results_by_corner.items():
        usable = [result for result in results if result["gain"] is not None]
        left.plot([r["voff"] * 1e3 for r in usable], [r["gain"] for r in usable], marker="o", label=corner)
        right.plot([r["voff"] * 1e3 for r in usable], [r["inl"] for r in usable], marker="o", label=corner)
    left.axhline(GAIN_MIN, color="grey", linestyle="--")
    right.axhline(INL_MAX, color="grey", linestyle="--")
    right.set_yscale("log")
    left.set_ylabel("gain (V/V)")
    right.set_ylabel("nonlinearity (% of span)")
    for axes in (left, right):
        axes.set_xlabel("sensor offset (mV)")
        axes.grid(True, alpha=0.3)
        axes.legend(fontsize=7)
    _save(plt, figure, outdir, "datasheet_offsets.png")


# ---- Command -----------------------------------------------------------------------

def offset_table(results_by_corner):
    lines = [f"{'voff_mv':>8} " + " ".join(f"{corner + ' code gain inl range':>36}" for corner in results_by_corner)]
    count = len(next(iter(results_by_corner.values())))
    for index in range(count):
        cells = []
        for results in results_by_corner.values():
            result = results[index]
            gain = "-" if result["gain"] is None else f"{result['gain']:.3f}"
            inl = "-" if result["inl"] is None else f"{result['inl']:.2f}"
            span = "none" if result["range"] is None else f"{result['range'][0]:g}-{result['range'][1]:g}"
            cells.append(f"{int(result['code']):>10} {gain:>7} {inl:>6} {span:>10}")
        voff = next(iter(results_by_corner.values()))[index]["voff"]
        lines.append(f"{voff * 1e3:>8.0f} " + " ".join(f"{cell:>36}" for cell in cells))
    return lines


def main(argv):
    if len(argv) != 4:
        print(__doc__, file=sys.stderr)
        return 2
    run, offsets, outdir = argv[1:]
    try:
        results = {corner: [offset_figures(sensor)
                            for sensor in read_offsets(os.path.join(offsets, "spec", "offsets", corner))]
                   for corner in CORNERS}
        window = offset_window(results)
        transfers = {corner: figures.read_table(os.path.join(run, "spec", "transfer", corner, "transfer_nom.txt"),
                                                SWEEP)
                     for corner in CORNERS}
        grids = {corner: drift_grid(os.path.join(run, "spec", "drift", corner)) for corner in CORNERS}
        waves = {corner: figures.read_table(os.path.join(run, "spec", "settle", corner, "settle_wave.txt"),
                                            SETTLE_WAVE)
                 for corner in CORNERS}
    except BadData as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    print("\n".join(offset_table(results)))
    if window is None:
        print("offset window: none, the nominal sensor misses a row")
    else:
        print(f"offset window: {window[0] * 1e3:.0f} to {window[1] * 1e3:.0f} mV")
    os.makedirs(outdir, exist_ok=True)
    plot_transfer(transfers, outdir)
    plot_drift(grids, outdir)
    plot_settle(waves, outdir)
    plot_offsets(results, outdir)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
