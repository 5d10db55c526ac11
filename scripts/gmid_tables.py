#!/usr/bin/env python3
# gm/ID and delay tables of the sg13_hv devices

import argparse
import os
import shutil
import subprocess
import sys
import tempfile

import numpy as np

KIT_MODELS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "ngspice")

# Corners of the locked limits plus the fast and hot crossing
CORNERS = {
    "tt": ("mos_tt", 27.0),
    "ss_m40": ("mos_ss", -40.0),
    "ss_125": ("mos_ss", 125.0),
    "ff_m40": ("mos_ff", -40.0),
    "ff_125": ("mos_ff", 125.0),
}
LENGTHS = {"sg13_hv_nmos": [0.45, 0.6, 1.0, 2.0, 4.0], "sg13_hv_pmos": [0.4, 0.6, 1.0, 2.0, 4.0]}
WIDTH_UM = 10.0
VDS = 1.0
GM_ID_POINTS = [4.0, 6.0, 8.0, 10.0, 12.0, 16.0]
COLUMNS = ["vgs", "id_a", "gm_s", "gds_s", "cgg_f", "vth_v"]


def run_ngspice(deck, folder):
    path = os.path.join(folder, "run.sp")
    with open(path, "w") as handle:
        handle.write(deck)
    env = dict(os.environ, PDK="ihp-sg13g2")
    result = subprocess.run(["ngspice", "-b", path], cwd=folder, env=env,
                            capture_output=True, text=True, timeout=300)
    if result.returncode != 0 or "Error" in result.stdout:
        sys.exit(f"gmid_tables: ngspice failed in {folder}:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    return result.stdout


def sweep(device, length, section, temp, folder):
    sign = -1.0 if device.endswith("pmos") else 1.0
    inst = f"n.xm1.n{device}"
    probes = " ".join(f"@{inst}[{name}]" for name in ("ids", "gm", "gds", "cgg", "vth"))
    deck = f"""* {device} sweep
.lib {KIT_MODELS}/models/cornerMOShv.lib {section}
.temp {temp}
.option num_threads=1
xm1 d g 0 0 {device} w={WIDTH_UM}u l={length}u ng=1
vd d 0 {sign * VDS}
vg g 0 0
.save {probes}
.dc vg 0 {sign * 2.5} {sign * 0.02}
.control
run
wrdata sweep.txt {probes}
.endc
.end
"""
    run_ngspice(deck, folder)
    raw = np.loadtxt(os.path.join(folder, "sweep.txt"))
    if raw.ndim != 2 or raw.shape[1] != 10:
        sys.exit(f"gmid_tables: unexpected sweep output shape {raw.shape}")
    data = np.column_stack([np.abs(raw[:, 0])] + [np.abs(raw[:, k]) for k in (1, 3, 5, 7)] + [raw[:, 9]])
    return data


def table_rows(data):
    vgs, ids, gm, gds, cgg, vth = data.T
    keep = ids > 1e-12
    gm_id = gm[keep] / ids[keep]
    id_w = ids[keep] / WIDTH_UM
    gain = gm[keep] / np.maximum(gds[keep], 1e-15)
    ft = gm[keep] / (2 * np.pi * np.maximum(cgg[keep], 1e-18))
    return np.column_stack([vgs[keep], gm_id, id_w, gain, ft, vth[keep]])


def at_gm_id(rows, target):
    """Interpolate one table at a gm/ID target on the falling (above threshold) branch."""
    vgs, gm_id = rows[:, 0], rows[:, 1]
    peak = int(np.argmax(gm_id))
    branch = rows[peak:]
    order = np.argsort(branch[:, 1])
    values = branch[order]
    if target > values[-1, 1] or target < values[0, 1]:
        return None
    return [float(np.interp(target, values[:, 1], values[:, col])) for col in range(rows.shape[1])]


def inverter_delay(section, temp, supply, folder):
    deck = f"""* hv inverter delay
.lib {KIT_MODELS}/models/cornerMOShv.lib {section}
.temp {temp}
.option num_threads=1 method=gear
.subckt inv a y vdd
xn y a 0 0 sg13_hv_nmos w=1u l=0.45u
xp y a vdd vdd sg13_hv_pmos w=2.5u l=0.4u
.ends
vdd vdd 0 {supply}
vin in 0 pulse(0 {supply} 1n 100p 100p 20n 40n)
x1 in a vdd inv
x2 a y vdd inv
x3 y l1 vdd inv
x4 y l2 vdd inv
x5 y l3 vdd inv
x6 y l4 vdd inv
.tran 5p 45n
.meas tran tphl trig v(a) val={supply / 2} rise=1 targ v(y) val={supply / 2} fall=1
.meas tran tplh trig v(a) val={supply / 2} fall=1 targ v(y) val={supply / 2} rise=1
.end
"""
    log = run_ngspice(deck, folder)
    found = {}
    for line in log.splitlines():
        parts = line.replace("=", " ").split()
        if len(parts) >= 2 and parts[0] in ("tphl", "tplh"):
            found[parts[0]] = float(parts[1])
    if len(found) != 2:
        sys.exit(f"gmid_tables: inverter delay not measured at {section} {temp} C {supply} V")
    return found["tphl"], found["tplh"]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/tables")
    args = parser.parse_args()
    os.makedirs(args.out, exist_ok=True)

    summary = ["corner device l_um gm_id vgs_v id_per_w_ua_um gm_gds ft_mhz vth_v"]
    with tempfile.TemporaryDirectory() as folder:
        # Load the kit's OSDI models from its own spiceinit
        shutil.copy(os.path.join(KIT_MODELS, ".spiceinit"), folder)
        for corner, (section, temp) in CORNERS.items():
            for device, lengths in LENGTHS.items():
                print(f"sweeping {device} at {corner}", flush=True)
                lines = ["l_um,vgs_v,gm_id,id_per_w_ua_um,gm_gds,ft_mhz,vth_v"]
                for length in lengths:
                    rows = table_rows(sweep(device, length, section, temp, folder))
                    for row in rows:
                        lines.append(f"{length},{row[0]:.3f},{row[1]:.3f},{row[2] * 1e6:.5g},"
                                     f"{row[3]:.4g},{row[4] / 1e6:.4g},{row[5]:.4f}")
                    for target in GM_ID_POINTS:
                        point = at_gm_id(rows, target)
                        if point is None:
                            continue
                        summary.append(f"{corner} {device} {length} {target:g} {point[0]:.3f} "
                                       f"{point[2] * 1e6:.4g} {point[3]:.4g} {point[4] / 1e6:.4g} {point[5]:.3f}")
                with open(os.path.join(args.out, f"{device}_{corner}.csv"), "w") as handle:
                    handle.write("\n".join(lines) + "\n")

        # Measure the hv inverter delay on both supplies
        delays = ["corner supply_v tphl_ns tplh_ns"]
        for corner, (section, temp) in CORNERS.items():
            for supply in (1.08, 1.2, 1.32, 3.0, 3.3, 3.6):
                print(f"inverter delay at {corner}, {supply} V", flush=True)
                tphl, tplh = inverter_delay(section, temp, supply, folder)
                delays.append(f"{corner} {supply} {tphl * 1e9:.4g} {tplh * 1e9:.4g}")

    with open(os.path.join(args.out, "gmid_summary.txt"), "w") as handle:
        handle.write("\n".join(summary) + "\n")
    with open(os.path.join(args.out, "inverter_delay.txt"), "w") as handle:
        handle.write("\n".join(delays) + "\n")
    with open(os.path.join(args.out, "README.txt"), "w") as handle:
        handle.write(README)
    print(f"tables written to {args.out}")


README = f"""Generated by scripts/gmid_tables.py from DC sweeps of the kit's sg13_hv devices.

DEVICE_CORNER.csv: W = {WIDTH_UM} um, |VDS| = {VDS} V, source and bulk grounded, |VGS| from 0 to 2.5 V.
  Columns: l_um, vgs_v, gm_id (1/V), id_per_w_ua_um (uA/um), gm_gds (intrinsic gain), ft_mhz (gm / 2 pi Cgg), vth_v.
gmid_summary.txt: the same tables read at gm/ID of {', '.join(f'{g:g}' for g in GM_ID_POINTS)}.
inverter_delay.txt: an hv inverter (Wn 1 um L 0.45 um, Wp 2.5 um L 0.4 um) into four copies of itself.
Corners: tt 27 C, ss -40 C, ss 125 C, ff -40 C, ff 125 C.
"""


if __name__ == "__main__":
    main()
