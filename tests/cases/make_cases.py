#------------------------------------------------------------------------------
# make_cases.py  Writes the synthetic bench outputs under tests/cases
#------------------------------------------------------------------------------
"""Generator of the known-answer cases. Run from the repository root:
python3 tests/cases/make_cases.py. Its output is committed."""

import os

HERE = os.path.dirname(os.path.abspath(__file__))
COLUMNS = ["v-sweep", "v(out)", "v(xs0.gs)", "v(xch.node)", "v(xch.xread.vdsref)", "v(xch.outi)", "v(vdd)",
           "v(xch.xread.vk)"]
VK = 1.1


def gate(ph, offset=0.0):
    return 0.945 - 0.053 * (ph - 7.5) - offset


def transfer_table(gain, bow, lost_above=None, offset=0.0, supply=3.3):
    """OUT = 2 V + gain (gate - gate at pH 7) + bow 4 x (1 - x) over the pH 4 to 10 sweep."""
    lines = [" ".join(COLUMNS)]
    for step in range(25):
        ph = 4.0 + 0.25 * step
        share = (ph - 4.0) / 6.0
        out = 2.0 + gain * (gate(ph, offset) - gate(7.0, offset)) + bow * 4 * share * (1 - share)
        node = 0.75 if lost_above is None or ph <= lost_above else 0.70
        lines.append(" ".join(f"{value:.9e}" for value in (ph, out, gate(ph, offset), node, 0.75, out, supply, VK)))
    return "\n".join(lines) + "\n"


def readout_table(gain, vgp=0.35, vtp=0.65):
    """OUTI = 2 V + gain (gate - gate at pH 7) over pH 4 to 10 in steps of 0.5, VGP and |Vtp| fixed."""
    lines = ["v-sweep outi gate node vdsref vgp vtp vdd vk"]
    for step in range(13):
        ph = 4.0 + 0.5 * step
        outi = 2.0 + gain * (gate(ph) - gate(7.0))
        lines.append(" ".join(f"{value:.9e}" for value in (ph, outi, gate(ph), 0.749, 0.75, vgp, vtp, 3.3, VK)))
    return "\n".join(lines) + "\n"


def write(folder, name, text):
    os.makedirs(os.path.join(HERE, folder), exist_ok=True)
    with open(os.path.join(HERE, folder, name), "w") as handle:
        handle.write(text)


def main():
    # span 3 x 0.318 V = 0.954 V, bow 4.77 mV = 0.5 % of span
    write("transfer", "transfer_nom.txt", transfer_table(3.0, 0.00477))
    write("transfer", "transfer_nom.dat", "code 39\n")
    write("transfer", "transfer_m150.txt", transfer_table(4.0, 0.0, lost_above=9.0, offset=-0.15))
    write("transfer", "transfer_m150.dat", "code 4\n")
    write("transfer", "transfer_p150.txt", transfer_table(2.0, 0.0, offset=0.15))
    # one code moves OUT 20 mV, the site falls 106 mV/pH: half an LSB is 0.0943 pH
    write("transfer", "transfer_p150.dat", "code 60\nout_code 2.004\nout_other 1.984\n")

    # trimmed at 27 C, read at 0 C and 3.0 V: 2.8 V/V, bow 8.90 mV = 1.0 % of span
    write("transfer27", "transfer27.txt", transfer_table(2.8, 0.008904, supply=3.0))
    write("transfer27", "transfer27.dat", "code 40\ntemp 0\nvdd 3\n")

    # readout alone: gain 3.2, OUTI from 2.509 V at pH 4 to 1.491 V at pH 10
    write("readout", "readout.txt", readout_table(3.2))
    write("readout", "readout.dat", "trim -1.25e-06\n")

    # 160 mV/pH; the 85 C, 3.6 V point moves 24 mV = 0.15 pH, the 0 C, 3.0 V point -16 mV
    sens = "\n".join([" ".join(COLUMNS),
                      " ".join(f"{v:.6e}" for v in (4.0, 2.48, gate(4.0), 0.75, 0.75, 2.48, 3.3, VK)),
                      " ".join(f"{v:.6e}" for v in (10.0, 1.52, gate(10.0), 0.75, 0.75, 1.52, 3.3, VK))]) + "\n"
    write("drift", "drift_sens.txt", sens)
    write("drift", "drift.dat", "code 39\ncode_m150 4\ncode_p150 60\n")
    # offset sensors: -150 mV moves -32 mV at 0 C, 3.0 V (0.2 pH); +150 mV moves 40 mV at 85 C, 3.6 V (0.25 pH)
    for name, corners in (("drift_grid.dat", {(3.6, 85): 0.024, (3.0, 0): -0.016}),
                          ("drift_grid_m150.dat", {(3.6, 85): 0.008, (3.0, 0): -0.032}),
                          ("drift_grid_p150.dat", {(3.6, 85): 0.040, (3.0, 0): -0.020})):
        grid = ["vdd temp out node vdsref outi vk"]
        for supply in (3.0, 3.3, 3.6):
            for celsius in (0, 27, 85):
                move = corners.get((supply, celsius), 0.004 * (celsius - 27) / 58)
                grid.append(f"{supply} {celsius} {2.0 + move:.6f} 0.7500 0.7501 {2.0 + move:.6f} {VK}")
        write("drift", name, "\n".join(grid) + "\n")

    # settle: S = 160 mV/pH, 1.6 mV after the up step (0.01 pH), 3.2 mV after the down step (0.02 pH)
    write("settle", "settle.dat", "\n".join([
        "code 39", "out_1 2.48", "node_1 0.7500", "vdsref_1 0.7500", "outi_1 2.48", "vk_1 1.1",
        "out_2 1.52", "node_2 0.7500", "vdsref_2 0.7500", "outi_2 1.52", "vk_2 1.1", "vdd 3.3",
        "after_up 1.5216", "after_down 2.4768"]) + "\n")

    # power in W; the largest is at pH 4
    write("power", "power.dat", "\n".join([
        "code 39",
        "power_4 4.1e-4", "node_4 0.75", "vdsref_4 0.75", "outi_4 2.5", "vdd_4 3.3", "vk_4 1.1",
        "power_7 3.9e-4", "node_7 0.75", "vdsref_7 0.75", "outi_7 2.0", "vdd_7 3.3", "vk_7 1.1",
        "power_10 3.8e-4", "node_10 0.75", "vdsref_10 0.75", "outi_10 1.5", "vdd_10 3.3", "vk_10 1.1"]) + "\n")

    # loop: the least margin at pH 10 (62 deg), the least gain margin at code 63 (12 dB)
    rows = ["ph code node vdsref outi vdd vk lowdb fc phase f180 gain180 lastdb",
            "4 39 0.75 0.75 2.5 3.3 1.1 80 1.3e5 -100 5e6 -20 -90",
            "7 39 0.75 0.75 2.0 3.3 1.1 80 1.1e5 -95 5e6 -25 -90",
            "10 39 0.75 0.75 1.5 3.3 1.1 80 6e4 -118 5e6 -30 -90",
            "7 0 0.75 0.75 1.3 3.3 1.1 80 9e4 -92 1e30 1e30 -60",
            "7 63 0.75 0.75 2.6 3.3 1.1 80 1.3e5 -97 4e6 -12 -90"]
    write("loop", "loop.dat", "code 39\n")
    write("loop", "loop_states.dat", "\n".join(rows) + "\n")

    # operating: C = (20 - 17) / 20 = 15 %, the least margin 62 mV in core.xmne at pH 10, a 3 V/V line
    write("operating", "operating.dat", "\n".join([
        "code 31", "isite 2.0e-05", "irep 5.0e-06", "icopy 2.125e-06", "im2 1.7e-05", "node 0.7500",
        "vdsref 0.7501", "outi 2.0", "vk 1.1", "vdd 3.3"]) + "\n")
    devices = ["core.xm1", "core.xmr", "core.xmnd_1", "core.xmne_1", "core.xmrd", "core.xm2_1", "core.xmpa_1",
               "core.xmpb_1", "core.xmpr", "core.xmpd_1", "core.xmpe_1", "ota.xmnb", "ota.xmnt", "ota.xmno",
               "ota.xmla_1", "ota.xmlb_1", "ota.xmcs", "ota.xmpbd", "ota.xmpbo", "ota.xmpt1", "ota.xmpt2", "ota.xmia_1",
               "ota.xmib_1", "ota.xmps"]
    margins = ["ph device vds vdss"]
    for ph in (4, 7, 10):
        for device in devices:
            vds = 0.262 if (ph, device) == (10, "core.xmne_1") else 0.5
            margins.append(f"{ph} {device} {vds} 0.2")
    write("operating", "operating_margins.dat", "\n".join(margins) + "\n")
    sweep = ["v-sweep v(out) v(xs0.gs) v(node) v(vdsref) v(outi) v(vdd) v(vk)"]
    for step in range(25):
        ph = 4.0 + 0.25 * step
        out = 2.0 + 3.0 * (gate(ph) - gate(7.0))
        sweep.append(" ".join(f"{v:.9e}" for v in (ph, out, gate(ph), 0.75, 0.75, out, 3.3, VK)))
    write("operating", "operating_sweep.txt", "\n".join(sweep) + "\n")

    # offsets: -150 mV lost above pH 9, 0 mV at 3 V/V with 0.5 % bow, +150 mV at 2 V/V
    write("datasheet", "offsets.dat", "index voff code\n0 -0.15 4\n1 0 39\n2 0.15 60\n")
    write("datasheet", "offsets_0.txt", transfer_table(4.0, 0.0, lost_above=9.0, offset=-0.15))
    write("datasheet", "offsets_1.txt", transfer_table(3.0, 0.00477))
    write("datasheet", "offsets_2.txt", transfer_table(2.0, 0.0, offset=0.15))


if __name__ == "__main__":
    main()
