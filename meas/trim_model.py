#------------------------------------------------------------------------------
# trim_model.py  pH-7 error of the trim search on the channel model
#------------------------------------------------------------------------------
"""Usage: python3 -m meas.trim_model, as the trim_model bench of signoff/channel.toml."""

import os
import re
import resource
import subprocess
import sys

from . import figures
from .figures import BadData

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SOURCES = [os.path.join(ROOT, "rtl", "trim_ctrl.sv"), os.path.join(ROOT, "model", "ph_channel.sv"),
           os.path.join(ROOT, "model", "trim_search_tb.sv")]
PARAMS = "trim_model.params"

V7 = 2.0
HALF_LSB = 0.009
OFFSETS = (-0.150, 0.0, 0.150)
FAIL_PH = 99.0

# The model puts OUT at the keeper level or the OTA's limit give or take a
# rounding step, so a reading must clear both by this much.
LEVEL_MARGIN_V = 1e-6

SEARCH = ("code", "clip", "out_6p5", "out_7p5", "out_7", "out_mid")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class RunFailed(Exception):
    """A simulation that did not run to its end."""


def show(name, value):
    print(f"{name} = {value:.6g}")


def note(text):
    print(f"note: {text}")


# ---- Comparator ------------------------------------------------------------------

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


# ---- Trim search on the model ------------------------------------------------------

def read_search(text):
    """Code, CLIP and the OUT values that model/trim_search_tb.sv printed."""
    found = {}
    for name in SEARCH:
        matches = re.findall(rf"^{name} = (\S+)\s*$", text, re.MULTILINE)
        if len(matches) != 1 or not re.fullmatch(NUMBER, matches[0]):
            raise BadData(f"the trim search printed no single value of {name}")
        found[name] = float(matches[0])
    if found["code"] not in range(64):
        raise BadData(f"code {found['code']:g} is no DAC code")
    if found["clip"] not in (0, 1):
        raise BadData(f"clip {found['clip']:g} is no logic level")
    return found


def site_errors(search, keeper_level, outi_high):
    """pH-7 error after trim and at mid code, each over the site's own slope at pH 7.

    The slope is taken from OUT at pH 6.5 and 7.5 at the trimmed code. Where
    the model leaves its reading range there, both errors get FAIL_PH.
    """
    points = [search["out_6p5"], search["out_7"], search["out_7p5"]]
    slope = search["out_6p5"] - search["out_7p5"]
    inside = [keeper_level + LEVEL_MARGIN_V < value < outi_high - LEVEL_MARGIN_V for value in points]
    if not all(inside) or slope <= 0:
        return FAIL_PH, FAIL_PH, 0.0
    error = (V7 - search["out_7"]) / slope
    pretrim = (V7 - search["out_mid"]) / slope
    return error, pretrim, slope


def worst(values):
    """Largest magnitude of the signed errors."""
    if not values:
        raise BadData("no error to judge")
    return max(abs(value) for value in values)


def compile_search(folder):
    image = os.path.join(folder, "trim_search_tb.vvp")
    if os.path.exists(image):
        os.unlink(image)
    result = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", image] + SOURCES, cwd=folder,
                            capture_output=True, text=True)
    with open(os.path.join(folder, "trim_search_icarus.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RunFailed(f"iverilog exit {result.returncode}, see trim_search_icarus.log")
    return image


def run_search(folder, image, params_path, offset):
    result = subprocess.run(["vvp", "-n", image, f"+params={params_path}", f"+voff={offset:.6f}",
                             f"+tgt={V7 + HALF_LSB:.6f}"], cwd=folder, capture_output=True, text=True)
    log = os.path.join(folder, f"trim_search_{offset * 1e3:+.0f}mv.log")
    with open(log, "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
        raise RunFailed(f"vvp exit {result.returncode}, see {os.path.basename(log)}")
    return read_search(result.stdout)


# ---- Main ------------------------------------------------------------------------

def block_parameters(folder, header, netlist, temp_c):
    """Model parameters from the block benches of the channel model and trim_comp.sp."""
    # The fits and their decks come with the channel model.
    from . import model_bench

    try:
        model_bench.spiceinit(folder)
        model_bench.simulate(folder, "model_readout", header, netlist,
                             ["model_readout.dat", "model_readout_outi.txt", "model_readout_dac.txt"])
        params, vdsref = model_bench.readout_parameters(folder, temp_c)
        model_bench.simulate(folder, "model_site", header, netlist, ["model_site.dat", "model_site.txt"],
                             [("vdsref_v", vdsref)])
        params.update(model_bench.site_parameters(folder, temp_c))
        model_bench.simulate(folder, "trim_comp", header, netlist, ["trim_comp.dat"])
    except model_bench.RunFailed as error:
        raise RunFailed(str(error)) from None
    params.update(comparator_parameters(os.path.join(folder, "trim_comp.dat")))
    params["temp_c"] = temp_c
    return params


def run():
    from . import model_bench, model_fit

    folder, header, netlist, temp_c = model_bench.environment()
    params = block_parameters(folder, header, netlist, temp_c)
    params_path = os.path.join(folder, PARAMS)
    corner = os.environ.get("SIGNOFF_CORNER", "unnamed")
    seed = os.environ.get("SIGNOFF_SEED") or "none"
    model_fit.write_params(params_path, params, [
        f"Channel model parameters at corner {corner}, mismatch seed {seed}, generated",
        "by meas/trim_model.py from the block benches benches/model_readout.sp,",
        "model_site.sp and trim_comp.sp."])
    for name in ("dac_pedestal", "dac_w0", "dac_w5", "cmp_offset", "cmp_dynamic"):
        note(f"{name} {params[name]:.6g}")

    # trim search at each sensor offset
    image = compile_search(folder)
    errors, pretrims = [], []
    for offset in OFFSETS:
        search = run_search(folder, image, params_path, offset)
        error, pretrim, slope = site_errors(search, params["keeper_level"], params["outi_high"])
        note(f"offset {offset * 1e3:+.0f} mV: code {search['code']:.0f}, clip {search['clip']:.0f}, "
             f"slope {slope * 1e3:.1f} mV/pH, error {error:+.4f} pH, at mid code {pretrim:+.3f} pH")
        if search["out_mid"] <= params["keeper_level"] + LEVEL_MARGIN_V:
            note(f"offset {offset * 1e3:+.0f} mV: the keeper holds NODE at mid code")
        errors.append(error)
        pretrims.append(pretrim)
    show("err_ph", worst(errors))
    show("pretrim_ph", worst(pretrims))


def main(argv):
    if len(argv) != 1:
        print(__doc__, file=sys.stderr)
        return 2
    try:
        run()
    except (BadData, RunFailed) as error:
        print(f"trim_model: {error}", file=sys.stderr)
        return 1
    finally:
        usage = resource.getrusage(resource.RUSAGE_CHILDREN)
        note(f"CPU time of the simulations {usage.ru_utime + usage.ru_stime:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
