#------------------------------------------------------------------------------
# post.py  Figures printed after each channel bench run
#------------------------------------------------------------------------------
"""Usage: python3 -m meas.post BENCH [FOLDER]. FOLDER defaults to $SIGNOFF_DIR."""

import os
import sys

from . import figures
from .figures import BadData

FAIL = {"gain": 0.0, "sens": 0.0, "inl": 100.0, "ph": 99.0}


def show(name, value):
    print(f"{name} = {value:.6g}")


def note(text):
    print(f"note: {text}")


# ---- transfer -----------------------------------------------------------------

SWEEP = ["v-sweep", "v(out)", "v(xs0.gs)", "v(xch.node)", "v(xch.xread.vdsref)", "v(xch.outi)", "v(vdd)",
         "v(xch.xread.vk)"]


def sweep(folder, name):
    table = figures.read_table(os.path.join(folder, f"{name}.txt"), SWEEP)
    flags = figures.regulated(table["v(xch.node)"], table["v(xch.xread.vdsref)"], table["v(xch.outi)"],
                              min(table["v(vdd)"]), table["v(xch.xread.vk)"])
    return table, flags


def nominal_figures(ph, out, gate, flags, sensitivity):
    """Gain, optionally sensitivity, and nonlinearity of a nominal-sensor sweep."""
    regulated = all(flags)
    if not regulated:
        lost = [p for p, flag in zip(ph, flags) if not flag]
        note(f"the loop does not regulate at pH {', '.join(f'{p:g}' for p in lost)}")
    show("gain_vv", figures.gain(ph, out, gate) if regulated else FAIL["gain"])
    if sensitivity:
        show("sens_mv_ph", figures.sensitivity_mv_ph(ph, out) if regulated else FAIL["sens"])
    show("inl_pct", figures.nonlinearity_pct(gate, out) if regulated else FAIL["inl"])


def transfer(folder):
    table, flags = sweep(folder, "transfer_nom")
    ph, out, gate = table["v-sweep"], table["v(out)"], table["v(xs0.gs)"]
    nominal = figures.read_values(os.path.join(folder, "transfer_nom.dat"))
    show("code", nominal["code"])
    nominal_figures(ph, out, gate, flags, sensitivity=True)

    for label in ("m150", "p150"):
        table, flags = sweep(folder, f"transfer_{label}")
        ph, out, gate = table["v-sweep"], table["v(out)"], table["v(xs0.gs)"]
        values = figures.read_values(os.path.join(folder, f"transfer_{label}.dat"))
        show(f"code_{label}", values["code"])
        if label == "p150":
            half_lsb(ph, out, flags, values)
        span = figures.regulated_range(ph, flags)
        if span is None:
            note(f"the {label} sensor does not regulate at pH 7")
            show(f"gain_{label}_vv", FAIL["gain"])
            show(f"inl_{label}_pct", FAIL["inl"])
            continue
        show(f"phlow_{label}", span[0])
        show(f"phhigh_{label}", span[1])
        if span == (4.0, 10.0):
            show(f"gain_{label}_vv", figures.gain(ph, out, gate))
            show(f"inl_{label}_pct", figures.nonlinearity_pct(gate, out))
        else:
            note(f"the {label} sensor regulates from pH {span[0]:g} to {span[1]:g} only")
            show(f"gain_{label}_vv", FAIL["gain"])
            show(f"inl_{label}_pct", FAIL["inl"])


def transfer27(folder):
    """Nominal sensor trimmed at 27 C and 3.3 V, swept at the corner."""
    table, flags = sweep(folder, "transfer27")
    ph, out, gate = table["v-sweep"], table["v(out)"], table["v(xs0.gs)"]
    values = figures.read_values(os.path.join(folder, "transfer27.dat"))
    code, temp, supply = figures.measured(values, "code", "temp", "vdd")
    if abs(min(table["v(vdd)"]) - supply) > 1e-3 or abs(max(table["v(vdd)"]) - supply) > 1e-3:
        raise BadData(f"transfer27.txt was swept at VDD {min(table['v(vdd)']):g} V, not the corner's {supply:g} V")
    show("code", code)
    note(f"read at {temp:g} C and {supply:g} V")
    nominal_figures(ph, out, gate, flags, sensitivity=False)


# ---- operating ----------------------------------------------------------------

OPERATING_SWEEP = ["v-sweep", "v(out)", "v(xs0.gs)", "v(node)", "v(vdsref)", "v(outi)", "v(vdd)", "v(vk)"]
MARGIN_DEVICES = 24


def operating(folder):
    values = figures.read_values(os.path.join(folder, "operating.dat"))
    isite, irep, icopy, im2, node, vdsref, outi, vk, vdd = figures.measured(
        values, "isite", "irep", "icopy", "im2", "node", "vdsref", "outi", "vk", "vdd")
    show("code", values["code"])
    rows = figures.read_margins(os.path.join(folder, "operating_margins.dat"))
    acidities = sorted({row[0] for row in rows})
    if acidities != [4.0, 7.0, 10.0] or len(rows) != 3 * MARGIN_DEVICES:
        raise BadData(f"operating_margins.dat holds {len(rows)} rows at pH {acidities}")
    table = figures.read_table(os.path.join(folder, "operating_sweep.txt"), OPERATING_SWEEP)
    flags = figures.regulated(table["v(node)"], table["v(vdsref)"], table["v(outi)"], min(table["v(vdd)"]),
                              table["v(vk)"])
    if not figures.regulated([node], [vdsref], [outi], vdd, [vk])[0] or not all(flags) or min(isite, im2) <= 0:
        note("the loop does not regulate at the trimmed point or over pH 4 to 10")
        for name, value in (("c_pct", FAIL["inl"]), ("margin_mv", -FAIL["inl"]), ("gain_vv", FAIL["gain"]),
                            ("inl_pct", FAIL["inl"])):
            show(name, value)
        return
    show("site_replica", isite / irep)
    show("replica_copy", irep / icopy)
    show("copy_m2", icopy / im2)
    show("c_pct", 100.0 * (isite - im2) / isite)
    margin, ph, device = figures.worst_margin(rows)
    note(f"smallest saturation margin at pH {ph:g} in {device}")
    show("margin_mv", margin * 1e3)
    ph_axis, out, gate = table["v-sweep"], table["v(out)"], table["v(xs0.gs)"]
    show("gain_vv", figures.gain(ph_axis, out, gate))
    show("inl_pct", figures.nonlinearity_pct(gate, out))


def half_lsb(ph, out, flags, values):
    """Half an output LSB of the trimmed +150 mV site in pH, at its own slope from pH 6.5 to 7.5."""
    out_code, out_other = figures.measured(values, "out_code", "out_other")
    steps = dict(zip(ph, flags))
    if not (steps.get(6.5) and steps.get(7.5)):
        note("the p150 sensor does not regulate at pH 6.5 or 7.5")
        show("half_lsb_p150_ph", FAIL["ph"])
        return
    high, low = figures.endpoints(ph, out, 6.5, 7.5)
    if high <= low:
        note("OUT of the p150 sensor does not fall from pH 6.5 to 7.5")
        show("half_lsb_p150_ph", FAIL["ph"])
        return
    show("lsb_p150_mv", abs(out_code - out_other) * 1e3)
    show("slope_p150_mv_ph", (high - low) * 1e3)
    show("half_lsb_p150_ph", 0.5 * abs(out_code - out_other) / (high - low))


# ---- drift --------------------------------------------------------------------

GRID_FIELDS = ["vdd", "temp", "out", "node", "vdsref", "outi", "vk"]


def grid_drift(folder, name, sensitivity):
    """Largest pH-7 move of one grid file, or None where the loop lost regulation."""
    rows = figures.read_rows(os.path.join(folder, name), GRID_FIELDS)
    grid = sorted((row["vdd"], row["temp"]) for row in rows)
    if grid != sorted((supply, celsius) for supply in (3.0, 3.3, 3.6) for celsius in (0, 27, 85)):
        raise BadData(f"{name} holds {grid}, not the 3 x 3 grid")
    lost = [row for row in rows
            if not figures.regulated([row["node"]], [row["vdsref"]], [row["outi"]], row["vdd"], [row["vk"]])[0]]
    for row in lost:
        note(f"{name}: the loop does not regulate at {row['vdd']:g} V, {row['temp']:g} C")
    if lost:
        return None
    base = next(row["out"] for row in rows if (row["vdd"], row["temp"]) == (3.3, 27))
    moves = [figures.error_ph(row["out"], base, sensitivity) for row in rows]
    worst = max(range(len(rows)), key=moves.__getitem__)
    note(f"{name}: largest move at {rows[worst]['vdd']:g} V, {rows[worst]['temp']:g} C")
    return moves[worst]


def drift(folder):
    table, flags = sweep(folder, "drift_sens")
    labels = {"drift_ph": "drift_grid.dat", "drift_m150_ph": "drift_grid_m150.dat",
              "drift_p150_ph": "drift_grid_p150.dat"}
    if not all(flags):
        note("the loop does not regulate at pH 4 or 10 at the trim condition")
        for figure in labels:
            show(figure, FAIL["ph"])
        return
    sensitivity = figures.sensitivity_mv_ph(table["v-sweep"], table["v(out)"]) * 1e-3
    if sensitivity <= 0:
        note("OUT does not fall as pH rises")
        for figure in labels:
            show(figure, FAIL["ph"])
        return
    codes = figures.read_values(os.path.join(folder, "drift.dat"))
    show("code", codes["code"])
    show("code_m150", codes["code_m150"])
    show("code_p150", codes["code_p150"])
    show("sens_mv_ph", sensitivity * 1e3)
    for figure, name in labels.items():
        move = grid_drift(folder, name, sensitivity)
        show(figure, FAIL["ph"] if move is None else move)


# ---- settle -------------------------------------------------------------------

def settle(folder):
    values = figures.read_values(os.path.join(folder, "settle.dat"))
    out4, out10, up, down = figures.measured(values, "out_1", "out_2", "after_up", "after_down")
    show("code", values["code"])
    flags = figures.regulated([values["node_1"], values["node_2"]], [values["vdsref_1"], values["vdsref_2"]],
                              [values["outi_1"], values["outi_2"]], values["vdd"], [values["vk_1"], values["vk_2"]])
    if not all(flags):
        note("the loop does not regulate at pH 4 or 10")
        show("err_ph", FAIL["ph"])
        return
    sensitivity = (out4 - out10) / 6.0
    if sensitivity <= 0:
        note("OUT does not fall as pH rises")
        show("err_ph", FAIL["ph"])
        return
    show("err_up_ph", figures.error_ph(up, out10, sensitivity))
    show("err_down_ph", figures.error_ph(down, out4, sensitivity))
    show("err_ph", max(figures.error_ph(up, out10, sensitivity), figures.error_ph(down, out4, sensitivity)))


# ---- power --------------------------------------------------------------------

def power(folder):
    values = figures.read_values(os.path.join(folder, "power.dat"))
    show("code", values["code"])
    worst = None
    for acidity in (4, 7, 10):
        watts, node, vdsref, outi, vdd, vk = figures.measured(
            values, f"power_{acidity}", f"node_{acidity}", f"vdsref_{acidity}", f"outi_{acidity}", f"vdd_{acidity}",
            f"vk_{acidity}")
        if not figures.regulated([node], [vdsref], [outi], vdd, [vk])[0]:
            note(f"the loop does not regulate at pH {acidity}")
            show("power_mw", FAIL["ph"])
            return
        show(f"power_ph{acidity}_mw", watts * 1e3)
        worst = watts if worst is None else max(worst, watts)
    show("power_mw", worst * 1e3)


# ---- loop ---------------------------------------------------------------------

LOOP_FIELDS = ["ph", "code", "node", "vdsref", "outi", "vdd", "vk", "lowdb", "fc", "phase", "f180", "gain180", "lastdb"]


def loop(folder):
    show("code", figures.read_values(os.path.join(folder, "loop.dat"))["code"])
    rows = figures.read_rows(os.path.join(folder, "loop_states.dat"), LOOP_FIELDS)
    if len(rows) != 5:
        raise BadData(f"loop_states.dat holds {len(rows)} states, expected 5")
    margins, gains = [], []
    for row in rows:
        label = f"pH {row['ph']:g} code {row['code']:g}"
        if not figures.regulated([row["node"]], [row["vdsref"]], [row["outi"]], row["vdd"], [row["vk"]])[0]:
            note(f"the loop does not regulate at {label}")
            margins.append(0.0)
            gains.append(0.0)
            continue
        if row["lowdb"] <= 0:
            note(f"the loop gain at 10 Hz is {row['lowdb']:.1f} dB at {label}")
            margins.append(0.0)
            gains.append(0.0)
            continue
        phase, = figures.measured(row, "phase")
        margins.append(figures.phase_margin(phase))
        if abs(row["gain180"]) < figures.NOT_RUN:
            gains.append(figures.gain_margin(gain_at_180_db=row["gain180"]))
        else:
            note(f"the phase stays above -180 degrees up to 1 GHz at {label}, so the gain margin is a bound")
            gains.append(figures.gain_margin(last_db=row["lastdb"]))
        note(f"{label}: crossover {row['fc'] / 1e3:.1f} kHz, margin {margins[-1]:.1f} deg, {gains[-1]:.1f} dB")
    show("pm_deg", min(margins))
    show("gm_db", min(gains))


# ---- channel ------------------------------------------------------------------

def channel(folder):
    values = figures.read_values(os.path.join(folder, "channel.dat"))
    keys = ["v7", "vddd", "done", "clip"] + [f"d{bit}" for bit in range(6)]
    keys += [f"out_{moment}u" for moment in (239, 269, 299, 329, 359)]
    for moment in (239, 359):
        keys += [f"{name}_{moment}u" for name in ("node", "vdsref", "outi", "vdd", "vk")]
    found = dict(zip(keys, figures.measured(values, *keys)))
    half = found["vddd"] / 2
    code = sum(1 << bit for bit in range(6) if found[f"d{bit}"] > half)
    show("code", code)
    show("clip", float(found["clip"] > half))
    if found["done"] < half:
        note("the trim logic never asserted DONE")
        show("trim_err_ph", FAIL["ph"])
        return
    for moment in (239, 359):
        if not figures.regulated([found[f"node_{moment}u"]], [found[f"vdsref_{moment}u"]],
                                 [found[f"outi_{moment}u"]], found[f"vdd_{moment}u"], [found[f"vk_{moment}u"]])[0]:
            note(f"the loop does not regulate at {moment} us")
            show("trim_err_ph", FAIL["ph"])
            return
    slope = found["out_269u"] - found["out_299u"]
    if slope <= 0:
        note("OUT does not fall from pH 6.5 to pH 7.5")
        show("trim_err_ph", FAIL["ph"])
        return
    show("slope_mv_ph", slope * 1e3)
    show("out_ph4", found["out_329u"])
    show("trim_err_ph", figures.worst_error_ph([found["out_239u"], found["out_359u"]], found["v7"], slope))


# ---- readout block --------------------------------------------------------------

READOUT = ["v-sweep", "outi", "gate", "node", "vdsref", "vgp", "vtp", "vdd", "vk"]
M2_MARGIN_V = 0.1


def readout(folder):
    table = figures.read_table(os.path.join(folder, "readout.txt"), READOUT)
    trim = figures.read_values(os.path.join(folder, "readout.dat"))
    ph, outi, gate = table["v-sweep"], table["outi"], table["gate"]
    flags = figures.regulated(table["node"], table["vdsref"], outi, min(table["vdd"]), table["vk"])

    # M2 conducts where OUTI clears VGP + |Vtp| by the margin
    margins = [o - g - t for o, g, t in zip(outi, table["vgp"], table["vtp"])]
    show("trim_ua", 1e6 * trim["trim"])
    show("m2_margin_v", min(margins))
    lost = [p for p, flag, margin in zip(ph, flags, margins) if not flag or margin < M2_MARGIN_V]
    if lost:
        note(f"the loop does not regulate at pH {', '.join(f'{p:g}' for p in lost)}")
        show("gain_vv", FAIL["gain"])
    else:
        show("gain_vv", figures.gain(ph, outi, gate))


BENCHES = {"operating": operating, "transfer": transfer, "transfer27": transfer27, "drift": drift, "settle": settle,
           "power": power, "loop": loop, "channel": channel, "readout": readout}


def main(argv):
    if len(argv) not in (2, 3) or argv[1] not in BENCHES:
        print(f"usage: python3 -m meas.post {{{','.join(BENCHES)}}} [FOLDER]", file=sys.stderr)
        return 2
    folder = argv[2] if len(argv) == 3 else os.environ.get("SIGNOFF_DIR", "")
    if not folder:
        print("post: no folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        BENCHES[argv[1]](folder)
    except (BadData, KeyError) as error:
        print(f"post: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
