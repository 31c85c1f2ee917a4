#------------------------------------------------------------------------------
# demo.py  Site table and trim plot of the channel run
#------------------------------------------------------------------------------
"""Usage: python3 -m meas.demo RUN_FOLDER PNG. RUN_FOLDER holds channel.dat and channel_wave.txt."""

import os
import sys

from . import figures
from .figures import BadData

# site, applied pH, read-out moment of the channel bench
SITES = [(0, 7.0, "239u"), (1, 6.5, "269u"), (2, 7.5, "299u"), (3, 4.0, "329u"), (0, 7.0, "359u")]
WAVE = ["time", "v(out)", "v(xch.outi)", "v(tgt)", "v(cmp_ck)", "v(done)",
        "v(d0)", "v(d1)", "v(d2)", "v(d3)", "v(d4)", "v(d5)", "v(vddd)"]


def readings(values):
    """Rows of site, applied pH, OUT, pH read back and its error.

    The read-back uses the trim point (pH 7 at V7) and the slope between the
    pH 6.5 and 7.5 sites of the same run, as a user with a one-point trim would.
    """
    v7, = figures.measured(values, "v7")
    outs = figures.measured(values, *[f"out_{moment}" for _, _, moment in SITES])
    slope = outs[1] - outs[2]
    if slope <= 0:
        raise BadData("OUT does not fall from pH 6.5 to pH 7.5")
    rows = []
    for (site, applied, moment), out in zip(SITES, outs):
        read = 7.0 - (out - v7) / slope
        rows.append((site, applied, moment, out, read, read - applied))
    return rows


def codes(table):
    """The DAC code at each time point, from the bit levels."""
    result = []
    for index in range(len(table["time"])):
        half = table["v(vddd)"][index] / 2
        result.append(sum(1 << bit for bit in range(6) if table[f"v(d{bit})"][index] > half and half > 0.3))
    return result


def plot(table, rows, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    time_us = [t * 1e6 for t in table["time"]]
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(7.0, 5.0))
    top.plot(time_us, table["v(out)"], label="OUT")
    top.plot(time_us, table["v(tgt)"], "--", label="TGT")
    for site, applied, moment, out, read, error in rows:
        top.annotate(f"site {site}, pH {applied:g}", (float(moment[:-1]), out), fontsize=7,
                     xytext=(-45, 6), textcoords="offset points")
    top.set_ylabel("V")
    top.legend(loc="lower right", fontsize=8)
    top.grid(True, alpha=0.3)
    bottom.step(time_us, codes(table), where="post")
    bottom.set_ylabel("DAC code")
    bottom.set_xlabel("time (us)")
    bottom.grid(True, alpha=0.3)
    figure.suptitle("Channel at tt: trim of site 0, then the four sites", fontsize=10)
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)


def main(argv):
    if len(argv) != 3:
        print(__doc__, file=sys.stderr)
        return 2
    folder, png = argv[1], argv[2]
    try:
        values = figures.read_values(os.path.join(folder, "channel.dat"))
        rows = readings(values)
        table = figures.read_table(os.path.join(folder, "channel_wave.txt"), WAVE)
    except BadData as error:
        print(f"demo: {error}", file=sys.stderr)
        return 1
    print(f"{'site':>4} {'pH':>5} {'time':>6} {'OUT (V)':>9} {'pH read':>8} {'error':>7}")
    for site, applied, moment, out, read, error in rows:
        print(f"{site:>4} {applied:>5.1f} {moment:>6} {out:>9.4f} {read:>8.3f} {error:>+7.3f}")
    plot(table, rows, png)
    print(f"demo: plot in {png}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
