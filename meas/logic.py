#------------------------------------------------------------------------------
# logic.py  Icarus runs of the trim logic benches
#------------------------------------------------------------------------------
"""Usage: python3 -m meas.logic reset [FOLDER]
          python3 -m meas.logic bench PARAMS [FOLDER] [--model FILE]

FOLDER defaults to $SIGNOFF_DIR. The figures are printed as 'name = number'.
Any failure to compile, run or read a testbench exits with status 1."""

import glob
import math
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RTL = os.path.join(ROOT, "rtl", "trim_ctrl.sv")
MODEL = os.path.join(ROOT, "model", "ph_channel.sv")
RESET_BENCH = os.path.join(ROOT, "tests", "logic", "trim_reset_tb.sv")
LOGIC_BENCH = os.path.join(ROOT, "tests", "logic", "trim_logic_tb.sv")
DRAWS = os.path.join(ROOT, "tests", "logic", "logic_draws.sv")
DRAW_COUNT = 20

# Icarus reports a failed run in these forms, some of them with exit status 0.
TROUBLE = re.compile(r"(?m)^\s*(FATAL|ERROR|VVP ERROR|Error|error:|internal error)|^%\S+ error|Unable to open")
FIGURE = re.compile(r"(?m)^\s*([A-Za-z_]\w*)\s*=\s*(\S*)\s*$")


class BenchError(Exception):
    pass


# ---- Icarus -------------------------------------------------------------------

def command(arguments, log):
    try:
        done = subprocess.run(arguments, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    except OSError as error:
        raise BenchError(f"{arguments[0]} cannot run: {error}") from None
    with open(log, "w") as handle:
        handle.write(done.stdout)
    if done.returncode != 0:
        raise BenchError(f"{os.path.basename(arguments[0])} exited with {done.returncode}, see {log}")
    if found := TROUBLE.search(done.stdout):
        line = done.stdout[found.start():].splitlines()[0].strip()
        raise BenchError(f"{os.path.basename(arguments[0])} printed '{line}', see {log}")
    return done.stdout


def build(sources, image):
    for source in sources:
        if not os.path.isfile(source):
            raise BenchError(f"{source} is missing")
    command(["iverilog", "-g2012", "-Wall", "-o", image, *sources], image + ".log")


def simulate(image, plusargs, log):
    return command(["vvp", "-n", image, *plusargs], log)


def figures(text, names, where):
    """{name: value} for names that the text prints exactly once. Names ending
    in _mv are finite numbers, and the others counts."""
    found = {}
    for name, value in FIGURE.findall(text):
        if name in names:
            if name in found:
                raise BenchError(f"{where} printed {name} twice")
            found[name] = number(value) if name.endswith("_mv") else count(value)
            if found[name] is None:
                raise BenchError(f"{where} printed {name} = {value!r}")
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"{where} printed no {', '.join(missing)}")
    return found


def count(text):
    return int(text) if text.isdigit() else None


def number(text):
    try:
        value = float(text)
    except ValueError:
        return None
    return value if math.isfinite(value) else None


# ---- reset bench ----------------------------------------------------------------

def reset(folder, sources=None):
    sources = sources or [RESET_BENCH, RTL]
    image = os.path.join(folder, "reset.vvp")
    build(sources, image)
    text = simulate(image, [], os.path.join(folder, "reset.log"))
    return figures(text, ["unknowns", "checks"], "the reset bench")


# ---- logic bench ----------------------------------------------------------------

def draw(params, folder, count, generator=DRAWS):
    """The base parameter file followed by count drawn copies of it."""
    if not os.path.isfile(params):
        raise BenchError(f"{params} is missing")
    image = os.path.join(folder, "draws.vvp")
    build([generator], image)
    for old in glob.glob(os.path.join(folder, "draw_*.params")):
        os.unlink(old)
    text = simulate(image, [f"+base={params}", f"+folder={folder}", f"+draws={count}"],
                    os.path.join(folder, "draws.log"))
    written = sorted(glob.glob(os.path.join(folder, "draw_*.params")))
    if figures(text, ["written"], "the draw generator")["written"] != count or len(written) != count:
        raise BenchError(f"the draw generator wrote {len(written)} of {count} files")
    return [params, *written]


def bench(params, folder, model=MODEL, sources=None, count=DRAW_COUNT, generator=DRAWS):
    """Failures and checks summed over the nominal parameters and every draw,
    with the smallest pH-4 rise of a valid site and the open site's codes."""
    sources = sources or [LOGIC_BENCH, RTL, model]
    files = draw(params, folder, count, generator)
    image = os.path.join(folder, "logic.vvp")
    build(sources, image)
    totals = {"failures": 0, "checks": 0, "rise_min_mv": math.inf}
    codes = []
    for index, path in enumerate(files):
        where = f"draw {index} of the logic bench"
        text = simulate(image, [f"+params={path}"], os.path.join(folder, f"logic_{index:02d}.log"))
        found = figures(text, ["failures", "checks", "rise_min_mv"], where)
        totals["failures"] += found["failures"]
        totals["checks"] += found["checks"]
        totals["rise_min_mv"] = min(totals["rise_min_mv"], found["rise_min_mv"])
        codes += [int(code) for code in re.findall(r"(?m)^open_site_code (\d+)$", text)]
    totals["draws"] = len(files)
    return totals, codes


# ---- command line ---------------------------------------------------------------

def main(argv):
    arguments = argv[1:]
    model = MODEL
    if "--model" in arguments:
        place = arguments.index("--model")
        if place + 1 >= len(arguments):
            print(__doc__, file=sys.stderr)
            return 2
        model = os.path.abspath(arguments[place + 1])
        del arguments[place:place + 2]
    wanted = {"reset": 1, "bench": 2}
    if not arguments or arguments[0] not in wanted or len(arguments) not in (wanted[arguments[0]],
                                                                            wanted[arguments[0]] + 1):
        print(__doc__, file=sys.stderr)
        return 2
    folder = arguments[wanted[arguments[0]]] if len(arguments) > wanted[arguments[0]] else os.environ.get("SIGNOFF_DIR")
    if not folder or not os.path.isdir(folder):
        print(f"logic: no folder to work in ({folder})", file=sys.stderr)
        return 1
    folder = os.path.abspath(folder)
    try:
        if arguments[0] == "reset":
            found = reset(folder)
            print(f"unknowns = {found['unknowns']}")
            print(f"checks = {found['checks']}")
        else:
            found, codes = bench(os.path.abspath(arguments[1]), folder, model)
            if codes:
                print(f"note: the open site ended at codes {min(codes)} to {max(codes)} over {len(codes)} runs")
            print(f"draws = {found['draws']}")
            print(f"rise_min_mv = {found['rise_min_mv']:.1f}")
            print(f"failures = {found['failures']}")
            print(f"checks = {found['checks']}")
    except BenchError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
