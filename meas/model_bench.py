#------------------------------------------------------------------------------
# model_bench.py  Channel model against the transistors at one corner
#------------------------------------------------------------------------------
"""Usage: python3 -m meas.model_bench, as the model bench of signoff/channel.toml."""

import glob
import os
import re
import resource
import subprocess
import sys

from . import figures
from . import logic
from . import model_fit
from .figures import BadData

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BENCHES = os.path.join(ROOT, "benches")
MODEL = [os.path.join(ROOT, "model", "ph_channel.sv"), os.path.join(ROOT, "model", "transfer_tb.sv")]
PARAMS = "ph_channel.params"

SITE_FLOOR = 0.5e-6
M2_FLOOR = 0.5e-6
M2_DRAIN_SOURCE = 0.3
FAIL_PCT = 100.0

TRANSFER = ["v-sweep", "v(out)", "v(xs0.gs)", "v(xch.node)", "v(xch.xread.vdsref)", "v(xch.outi)", "v(vdd)",
            "v(xch.xread.vk)"]


class RunFailed(Exception):
    """A simulation that did not run to its end."""


def show(name, value):
    print(f"{name} = {value:.6g}")


def note(text):
    print(f"note: {text}")


# ---- Decks -------------------------------------------------------------------

INCLUDE = re.compile(r"^\s*\.include\s+\"?([^\"\s]+)\"?\s*$", re.IGNORECASE)
SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE)


def subcircuits(path):
    """Names of the subcircuits that a file defines, lower case."""
    try:
        with open(path) as handle:
            return {match.group(1).lower() for match in map(SUBCKT.match, handle) if match}
    except OSError as error:
        raise BadData(f"{path}: {error.strerror}") from None


def inline(path, cells, depth=0):
    """Lines of a deck file with its includes inlined, less those of cells that the netlist holds."""
    if depth > 8:
        raise BadData(f"{path}: includes nested too deep")
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise BadData(f"{path}: {error.strerror}") from None
    folder = os.path.dirname(path)
    result = []
    for line in lines:
        match = INCLUDE.match(line)
        if not match:
            result.append(line)
            continue
        included = os.path.normpath(os.path.join(folder, match.group(1)))
        defined = subcircuits(included)
        if defined and defined <= cells:
            result.append(f"* {match.group(1)} comes from the netlist")
            continue
        result.extend(inline(included, cells, depth + 1))
    return result


def compose(deck, header, netlist, params=()):
    """A runnable deck: the bench's title, the corner header, the block netlist, then the bench."""
    cells = subcircuits(netlist)
    if not cells:
        raise BadData(f"{netlist}: no subcircuits")
    body = inline(deck, cells)
    title, rest = body[0], body[1:]
    lines = [title, f".include \"{header}\"", f".include \"{netlist}\""]
    lines += [f".param {name}={value:.9g}" for name, value in params]
    text = "\n".join(lines + rest) + "\n"

    # The drawn readout is flat, so a probe of the core's nets takes the
    # extracted name (x1.n becomes x1_n).
    if "core" not in cells:
        text = text.replace(".xcore.", ".xcore_")
    return text


def spiceinit(folder):
    """ngspice start-up file of the run folder: one thread and the kit's compiled device models."""
    models = sorted(glob.glob(os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2", "libs.tech", "ngspice",
                                           "osdi", "*.osdi")))
    if not models:
        raise BadData("no compiled device models under $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {path}" for path in models]
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("\n".join(lines) + "\n")


ERROR = re.compile(r"\berror\b|\bfatal\b|simulation\(s\) aborted|timestep too small|no convergence",
                   re.IGNORECASE)


def simulate(folder, name, header, netlist, outputs, params=()):
    """Runs benches/NAME.sp in the folder and checks that it wrote every output afresh."""
    for output in outputs:
        path = os.path.join(folder, output)
        if os.path.exists(path):
            os.unlink(path)
    deck = os.path.join(folder, f"{name}.run.sp")
    with open(deck, "w") as handle:
        handle.write(compose(os.path.join(BENCHES, f"{name}.sp"), header, netlist, params))
    log = os.path.join(folder, f"{name}.log")
    with open(log, "w") as handle:
        status = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=handle, stderr=subprocess.STDOUT).returncode
    with open(log) as handle:
        errors = [line.strip() for line in handle if ERROR.search(line)]
    if status != 0 or errors:
        raise RunFailed(f"{name}: ngspice exit {status}" + (f", {errors[0]}" if errors else ""))
    missing = [output for output in outputs if not os.path.exists(os.path.join(folder, output))]
    if missing:
        raise RunFailed(f"{name}: no {', '.join(missing)}")


# ---- Parameters --------------------------------------------------------------------

def readout_parameters(folder, temp_c):
    """M1, M2, VGP, keeper level, OTA limit and DAC from the readout bench."""
    values = figures.read_values(os.path.join(folder, "model_readout.dat"))
    vdsref, vgp, m1, high = figures.measured(values, "vdsref", "vgp", "m1_current", "outi_high")
    table = figures.read_table(os.path.join(folder, "model_readout_outi.txt"), ["outi", "inode"])
    outi, inode = table["outi"], table["inode"]
    keeper = model_fit.keeper_level(outi, inode)
    if not keeper < vdsref < high:
        raise BadData(f"readout levels out of order: keeper {keeper:.3f} V, VDSREF {vdsref:.3f} V, "
                      f"OUTI limit {high:.3f} V")

    # M2 is fitted where it has at least 0.3 V from source to drain, as it
    # has everywhere in the reading range.
    drive, current = model_fit.m2_points(outi, inode, vgp, m1, vdsref + M2_DRAIN_SOURCE, high)
    (beta, vth, alpha, theta, n), rms = model_fit.fit_device(drive, current, temp_c, M2_FLOOR)
    note(f"M2 fit over Vsg {drive[0]:.2f} to {drive[-1]:.2f} V, rms error {rms:.3f} %")
    if rms > model_fit.FIT_LIMIT_PCT:
        raise BadData(f"M2 fit rms error {rms:.3f} % above {model_fit.FIT_LIMIT_PCT} %")

    dac = figures.read_table(os.path.join(folder, "model_readout_dac.txt"), ["code", "idac"])
    pedestal, weights, worst = model_fit.dac_weights(dac["code"], dac["idac"])
    note(f"DAC superposition of the bit weights within {worst * 1e12:.1f} pA over the 64 codes")

    found = {"m1_current": m1, "vgp": vgp, "m2_beta": beta, "m2_vth": vth, "m2_alpha": alpha, "m2_theta": theta,
             "m2_n": n,
             "keeper_level": keeper, "outi_high": high, "dac_pedestal": pedestal}
    found.update({f"dac_w{bit}": weight for bit, weight in enumerate(weights)})
    return found, vdsref


def site_parameters(folder, temp_c):
    values = figures.read_values(os.path.join(folder, "model_site.dat"))
    vref, = figures.measured(values, "vref")
    table = figures.read_table(os.path.join(folder, "model_site.txt"), ["gate", "isite"])
    pairs = sorted(zip(table["gate"], table["isite"]))
    drive, current = [pair[0] for pair in pairs], [pair[1] for pair in pairs]
    (beta, vth, alpha, theta, n), rms = model_fit.fit_device(drive, current, temp_c, SITE_FLOOR)
    note(f"site fit over gate {drive[0]:.2f} to {drive[-1]:.2f} V, rms error {rms:.3f} %")
    if rms > model_fit.FIT_LIMIT_PCT:
        raise BadData(f"site fit rms error {rms:.3f} % above {model_fit.FIT_LIMIT_PCT} %")
    return {"vref": vref, "site_beta": beta, "site_vth": vth, "site_alpha": alpha, "site_theta": theta,
            "site_n": n}


def comparator_parameters(path):
    """Static and dynamic offset from benches/trim_comp.sp, in V."""
    values = figures.read_values(path)
    trimmed, regulated, held, driven, undecided, edge = figures.measured(
        values, "trimmed", "regulated", "trip_held", "trip_driven", "undecided", "edge")
    if trimmed != 1:
        raise BadData("the comparator bench found no trim current that puts OUTI at TGT")
    if regulated != 1:
        raise BadData("the readout does not regulate at the comparator bench's trimmed point")
    if undecided != 0:
        raise BadData(f"the comparator did not decide in {undecided:g} trials")
    if edge != 0:
        raise BadData("a trip point lies at the end of its search window")
    return {"cmp_offset": held, "cmp_dynamic": driven - held}


def block_parameters(folder, header, netlist, temp_c):
    """Every model parameter, from the readout, site and comparator block benches at this corner."""
    spiceinit(folder)
    simulate(folder, "model_readout", header, netlist,
             ["model_readout.dat", "model_readout_outi.txt", "model_readout_dac.txt"])
    params, vdsref = readout_parameters(folder, temp_c)
    simulate(folder, "model_site", header, netlist, ["model_site.dat", "model_site.txt"], [("vdsref_v", vdsref)])
    params.update(site_parameters(folder, temp_c))
    simulate(folder, "trim_comp", header, netlist, ["trim_comp.dat"])
    params.update(comparator_parameters(os.path.join(folder, "trim_comp.dat")))
    params["temp_c"] = temp_c
    return params


# ---- Icarus --------------------------------------------------------------------------

def build_model(folder, sources, name):
    """Compiles the model with a testbench into FOLDER/NAME."""
    image = os.path.join(folder, name)
    if os.path.exists(image):
        os.unlink(image)
    try:
        logic.build(sources, image)
    except logic.BenchError as error:
        raise RunFailed(str(error)) from None
    return image


def run_model(image, plusargs, log):
    """Runs a compiled model testbench and returns what it printed."""
    try:
        return logic.simulate(image, plusargs, log)
    except logic.BenchError as error:
        raise RunFailed(str(error)) from None


# ---- Transfers ---------------------------------------------------------------------

def model_transfer(folder, params_path):
    """Compiles the model and its transfer testbench, runs it and returns the code, pH, gate and OUT."""
    table = os.path.join(folder, "model_transfer_sv.txt")
    if os.path.exists(table):
        os.unlink(table)
    image = build_model(folder, MODEL, "transfer_tb.vvp")
    text = run_model(image, [f"+params={params_path}", f"+table={table}"], os.path.join(folder, "model_icarus.log"))
    codes = re.findall(r"^code = (\d+)$", text, re.MULTILINE)
    if len(codes) != 1:
        raise BadData("the model testbench printed no trim code")
    rows = figures.read_rows(table, ["ph", "gate", "out"])
    return int(codes[0]), [row["ph"] for row in rows], [row["gate"] for row in rows], [row["out"] for row in rows]


def transistor_transfer(folder):
    """Trim code, pH, gate, OUT and the regulation flags of the transistor transfer."""
    values = figures.read_values(os.path.join(folder, "model_transfer.dat"))
    table = figures.read_table(os.path.join(folder, "model_transfer.txt"), TRANSFER)
    flags = figures.regulated(table["v(xch.node)"], table["v(xch.xread.vdsref)"], table["v(xch.outi)"],
                              min(table["v(vdd)"]), table["v(xch.xread.vk)"])
    code, vref = figures.measured(values, "code", "vref")
    return code, vref, table["v-sweep"], table["v(xs0.gs)"], table["v(out)"], flags


# ---- Main ----------------------------------------------------------------------------

def environment():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BadData(f"no {', '.join(missing)} in the environment")
    folder, header, netlist = (os.environ[name] for name in names[:3])
    for path in (header, netlist):
        if not os.path.isfile(path):
            raise BadData(f"{path} is missing")
    try:
        temp_c = float(os.environ["SIGNOFF_TEMP"])
    except ValueError:
        raise BadData(f"SIGNOFF_TEMP is {os.environ['SIGNOFF_TEMP']!r}") from None
    return folder, header, netlist, temp_c


def run():
    folder, header, netlist, temp_c = environment()

    # block benches and fits
    params = block_parameters(folder, header, netlist, temp_c)
    params_path = os.path.join(folder, PARAMS)
    corner = os.environ.get("SIGNOFF_CORNER", "unnamed")
    model_fit.write_params(params_path, params, [
        f"Channel model parameters at corner {corner}, generated by meas/model_bench.py",
        f"(signoff sim signoff/channel.toml model --corner {corner}) from the block benches",
        "benches/model_readout.sp, model_site.sp and trim_comp.sp."])
    for name, _ in model_fit.PARAMETERS:
        note(f"{name} {params[name]:.6g}")

    # model transfer
    model_code, ph, gate, out = model_transfer(folder, params_path)
    inside = all(params["keeper_level"] < value < params["outi_high"] for value in out)

    # transistor transfer
    simulate(folder, "model_transfer", header, netlist, ["model_transfer.dat", "model_transfer.txt"])
    code, vref, ph_t, gate_t, out_t, flags = transistor_transfer(folder)
    if abs(vref - params["vref"]) > 1e-9:
        raise BadData(f"the site bench's VREF {params['vref']:g} V differs from the channel's {vref:g} V")

    show("model_code", model_code)
    show("transistor_code", code)
    if not all(flags):
        note("the transistor loop does not regulate over pH 4 to 10")
        show("gain_err_pct", FAIL_PCT)
        return
    if not inside:
        note("the model leaves the readout's range between pH 4 and 10")
        show("gain_err_pct", FAIL_PCT)
        return
    model_gain = figures.gain(ph, out, gate)
    transistor_gain = figures.gain(ph_t, out_t, gate_t)
    show("model_gain_vv", model_gain)
    show("transistor_gain_vv", transistor_gain)
    show("model_inl_pct", figures.nonlinearity_pct(gate, out))
    show("transistor_inl_pct", figures.nonlinearity_pct(gate_t, out_t))
    show("gain_err_pct", model_fit.gain_error_pct(model_gain, transistor_gain))


def command(name, body, argv, usage):
    """Runs a model command's body: 0 when it printed its figures, 1 when a run or a reading failed."""
    if len(argv) != 1:
        print(usage, file=sys.stderr)
        return 2
    try:
        body()
    except (BadData, RunFailed) as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    finally:
        usage_children = resource.getrusage(resource.RUSAGE_CHILDREN)
        note(f"CPU time of the simulations {usage_children.ru_utime + usage_children.ru_stime:.1f} s")
    return 0


def main(argv):
    return command("model_bench", run, argv, __doc__)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
