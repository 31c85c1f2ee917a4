#------------------------------------------------------------------------------
# trim_model.py  pH-7 error of the trim search on the channel model
#------------------------------------------------------------------------------
"""Usage: python3 -m meas.trim_model, as the trim_model bench of signoff/channel.toml."""

import os
import re
import sys

from . import model_bench, model_fit
from .figures import BadData
from .model_bench import RunFailed, note, show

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
    return model_bench.build_model(folder, SOURCES, "trim_search_tb.vvp")


def run_search(folder, image, params_path, offset):
    log = os.path.join(folder, f"trim_search_{offset * 1e3:+.0f}mv.log")
    text = model_bench.run_model(image, [f"+params={params_path}", f"+voff={offset:.6f}",
                                         f"+tgt={V7 + HALF_LSB:.6f}"], log)
    return read_search(text)


# ---- Main ------------------------------------------------------------------------

def run():
    folder, header, netlist, temp_c = model_bench.environment()
    params = model_bench.block_parameters(folder, header, netlist, temp_c)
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
    return model_bench.command("trim_model", run, argv, __doc__)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
