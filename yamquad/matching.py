"""Mismatch sensitivity of yq_core's two loop halves, device by device, scaled by the kit's own sigmas."""

import argparse
import csv
import math
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECK = os.path.join(ROOT, "benches", "matching.sp")
CELLS = ("yq_core", "yq_core_cell")
STATE_CELLS = ("xa", "xb")

VT_STEP = 2e-3             # V, about one sigma of most devices
CAP_STEP = 0.01            # of the capacitance
K_ONE_VK = 0.75            # VK = VKR, as in the cells bench
BAND = (0.85, 1.15)        # of the nominal loop frequency
POINTS = 301

# DEVICE GROUPS
# Names as drawn, cascodes and off devices gathered apart. Cell-level names count in both cells.
GROUPS = [
    ("COMB diodes", "cell", ["XPX"]),
    ("A-to-B copies", "core", ["XA1", "XA2"]),
    ("B-to-NT copy", "core", ["XB1"]),
    ("NT mirror", "core", ["XNT", "XT1", "XT2"]),
    ("output copies", "core", ["XA3", "XB3"]),
    ("2 I_B sinks on COMBB", "core", ["XS2a", "XS2b"]),
    ("PB copies into DRA", "core", ["XP2a", "XP2b"]),
    ("input pairs", "cell", ["XQR1", "XQY", "XQF1"]),
    ("output pairs", "cell", ["XQO2", "XQO1a", "XQO1b", "XQF2"]),
    ("tau sources", "cell", ["XMPT"]),
    ("gain sources", "cell", ["XPK"]),
    ("steering pairs and tails", "cell", ["XSR", "XSK", "XST"]),
    ("replica cells", "cell", ["XRMD", "XRR1", "XRY", "XRF1", "XRMT", "XRO2", "XRO1a", "XRO1b", "XRF2",
                               "XRPK", "XRSR", "XRSK", "XRST"]),
    ("replica mirrors", "cell", ["XRXa", "XRXb", "XRGa", "XRGb"]),
    ("VR diodes", "core", ["XPRA", "XNRA", "XPRB", "XNRB"]),
    ("I_B reference and PB", "core", ["XNB", "XNP", "XPB"]),
    ("MIMs", "cell", ["XC1", "XC2", "XC3"]),
    ("cascodes", "core", ["XNBC", "XNPC", "XPBC", "XPRAC", "XPRBC", "XA1C", "XA2C", "XA3C", "XS2aC",
                          "XS2bC", "XB3C", "XB1C", "XNTC", "XT1C", "XT2C", "XP2aC", "XP2bC", "XQB1C"]),
    ("cascodes", "cell", ["XMPTC", "XPKC", "XRMDC", "XRMTC", "XRPKC", "XRXCa", "XRXCb", "XRGCa", "XRGCb",
                          "XPXC"]),
    ("cascode bias", "core", ["XNCP", "XPCP", "XPCN", "XNCN", "XBPP", "XBPN"]),
    ("phase-lag loads", "core", ["XLA1", "XLA2"]),
    ("off devices", "core", ["XDRB1", "XDRB2", "XDRB3", "XDRA1", "XDCA1", "XDCA2", "XDCA3", "XDCB1",
                             "XQB1", "XQB2", "XQP", "XQD", "XHA", "XHB", "XCK", "XCKD"]),
    ("off devices", "cell", ["XQS", "XRQS"]),
]


class Device:
    def __init__(self, name, cell, model, width, length, path, group):
        self.name = name
        self.cell = cell
        self.model = model
        self.width = width
        self.length = length
        self.path = path
        self.group = group

    @property
    def is_mim(self):
        return "cap_mim" in self.model

    @property
    def target(self):
        if self.is_mim:
            return f"c.{self.path}.c1[capacitance]"
        return f"m.{self.path}.m{self.model}[delvto]"

    @property
    def instance(self):
        return self.target.split("[")[0]


# KIT MISMATCH
def kit_constants(pdk_root):
    """Matching constants of the combined continuous models, the ones that sampled runs draw from."""
    folder = os.path.join(pdk_root, "sky130A", "libs.tech", "combined", "continuous")
    with open(os.path.join(folder, "models_global.spice")) as handle:
        text = handle.read()
    constants = {}
    for key in ("sw_mm_vth0_sky130_fd_pr__nfet_01v8", "sw_mm_vth0_sky130_fd_pr__pfet_01v8", "sw_mm_cmim"):
        found = re.search(rf"\+\s*{key}\s*=\s*([-0-9.eE+]+)", text)
        if not found:
            raise RuntimeError(f"{key} not found in the kit's models_global.spice")
        constants[key] = float(found.group(1))
    with open(os.path.join(folder, "parameters_cap_nom.spice")) as handle:
        text = handle.read()
    for key in ("sw_cap_mim_ca", "sw_cap_mim_dw"):
        found = re.search(rf"{key}\s*=\s*\{{([0-9.]+(?:[eE][-+]?[0-9]+)?)", text)
        if not found:
            raise RuntimeError(f"{key} not found in the kit's parameters_cap_nom.spice")
        constants[key] = float(found.group(1))
    return constants


def kit_sigma(device, constants):
    """Sigma of delvto (V) or of the capacitance (F) of one device, as the kit draws it."""
    width, length = device.width, device.length
    if device.is_mim:
        grown = constants["sw_cap_mim_dw"] * 1e6
        area = (width + grown) * (length + grown)
        return constants["sw_cap_mim_ca"] * area * constants["sw_mm_cmim"] / math.sqrt(area)
    if "nfet" in device.model:
        # The nfet_01v8 model scales its whole delvto by this geometry factor.
        shape = ((0.008 * 8 / length + 0.992) * (0.035 * 7 / width + 0.965)
                 * (0.001 * 56 / (width * length) + 0.999))
        return constants["sw_mm_vth0_sky130_fd_pr__nfet_01v8"] * shape / math.sqrt(width * length)
    return constants["sw_mm_vth0_sky130_fd_pr__pfet_01v8"] / math.sqrt(width * length)


# NETLIST
def read_devices(cells_folder):
    scopes = {"yq_core": "core", "yq_core_cell": "cell"}
    lookup = {}
    for group, scope, names in GROUPS:
        for name in names:
            lookup[(scope, name.lower())] = group
    devices = []
    for cell in CELLS:
        with open(os.path.join(cells_folder, f"{cell}.spice")) as handle:
            for line in handle:
                line = line.split("$")[0].strip()
                if not line.startswith("X") or "sky130_fd_pr__" not in line:
                    continue
                words = line.split()
                model = next(word for word in words if word.startswith("sky130_fd_pr__"))
                values = dict(word.split("=", 1) for word in words if "=" in word)
                name = words[0]
                scope = scopes[cell]
                group = lookup.get((scope, name.lower()))
                if group is None:
                    raise RuntimeError(f"{cell}: {name} belongs to no group")
                prefixes = ["xcore"] if scope == "core" else [f"xcore.{state}" for state in STATE_CELLS]
                for prefix in prefixes:
                    devices.append(Device(name, "core" if scope == "core" else prefix.split(".")[1], model,
                                          float(values["w"]), float(values["l"]),
                                          f"{prefix}.{name.lower()}", group))
    return devices


# RUNS
def write_run(folder, pdk_root, cells_folder, steers, devices, cases, band):
    os.makedirs(folder, exist_ok=True)
    shutil.copy(DECK, os.path.join(folder, "matching.sp"))
    with open(os.path.join(folder, "kit.inc"), "w") as handle:
        handle.write("* written by yamquad.matching\n")
        handle.write(f".lib {pdk_root}/sky130A/libs.tech/combined/sky130.lib.spice tt\n")
    with open(os.path.join(folder, "cells.inc"), "w") as handle:
        handle.write("* written by yamquad.matching\n")
        for cell in CELLS:
            handle.write(f".include {os.path.join(cells_folder, cell + '.spice')}\n")
    with open(os.path.join(folder, "cases.inc"), "w") as handle:
        handle.write("* written by yamquad.matching\n")
        handle.write(f"set steers = ( {' '.join(f'{vk:.6f}' for vk in steers)} )\n")
        handle.write(f"set devices = ( {' '.join(device.instance for device in devices if not device.is_mim)} )\n")
        handle.write(f"set cases = ( {' '.join(str(index + 1) for index in range(len(cases)))} )\n")
        handle.write(f"set targets = ( {' '.join(target for target, _ in cases)} )\n")
        handle.write(f"set steps = ( {' '.join(f'{step:.6g}' for _, step in cases)} )\n")
        handle.write(f"set points = {POINTS}\n")
        handle.write(f"set fstart = {band[0]:.6g}\n")
        handle.write(f"set fstop = {band[1]:.6g}\n")


def run_ngspice(folder):
    # ngspice's notes go to stderr and would break the figure lines, so the two are kept apart.
    with open(os.path.join(folder, "run.log"), "w") as log, open(os.path.join(folder, "run.err"), "w") as notes:
        result = subprocess.run(["ngspice", "-b", "matching.sp"], cwd=folder, stdout=log, stderr=notes)
    with open(os.path.join(folder, "run.log")) as handle:
        text = handle.read()
    with open(os.path.join(folder, "run.err")) as handle:
        errors = [line for line in handle if re.match(r"\s*error", line, re.IGNORECASE)]
    if result.returncode != 0 or errors or re.search(r"^\s*error", text, re.MULTILINE | re.IGNORECASE):
        raise RuntimeError(f"ngspice failed in {folder}, see run.log and run.err")
    operating = {}
    figures = {}
    for line in text.splitlines():
        words = line.split()
        if words[:1] == ["op"]:
            operating[(float(words[1]), words[2])] = (float(words[3]), float(words[4]))
        elif words[:1] == ["case"]:
            f_loop, gain_a, gain_b, phase_a, phase_b = (float(word) for word in words[6:11])
            figures[(float(words[1]), int(words[2]))] = {
                "target": words[3], "step": float(words[4]), "nominal": float(words[5]),
                "f_loop_mhz": f_loop / 1e6, "loop_gain": gain_a * gain_b,
                "half_gain_diff_pct": 100 * (gain_a / gain_b - 1), "half_lag_diff_deg": phase_a - phase_b}
    return operating, figures


def nominal(folder, pdk_root, cells_folder, device, steers, band):
    write_run(folder, pdk_root, cells_folder, steers, [], [(device.target, 0.0)], band)
    _, figures = run_ngspice(folder)
    return [figures[(float(f"{vk:.6f}"), 1)] for vk in steers]


def settled_steer(folder, pdk_root, cells_folder, device, band):
    """VK at which the nominal loop gain is one, as the amplitude loop holds it."""
    steers = [K_ONE_VK, K_ONE_VK - 0.02]
    results = nominal(folder, pdk_root, cells_folder, device, steers, band)
    gains = [math.log(result["loop_gain"]) for result in results]
    for _ in range(4):
        vk = steers[-1] - gains[-1] * (steers[-1] - steers[-2]) / (gains[-1] - gains[-2])
        steers.append(vk)
        gains.append(math.log(nominal(folder, pdk_root, cells_folder, device, [vk], band)[0]["loop_gain"]))
        if abs(gains[-1]) < 1e-4:
            break
    return steers[-1], math.exp(gains[-1])


# SUMMARY
FIGURES = ("half_gain_diff_pct", "half_lag_diff_deg", "f_loop_mhz")


def sensitivities(devices, figures, operating, constants, vk):
    rows = []
    for index, device in enumerate(devices):
        up = figures[(vk, 2 + 2 * index)]
        down = figures[(vk, 3 + 2 * index)]
        sigma = kit_sigma(device, constants)
        row = {"device": device.path, "group": device.group, "cell": device.cell, "model": device.model,
               "w_um": device.width, "l_um": device.length, "wl_um2": device.width * device.length}
        if device.is_mim:
            row["sigma"] = sigma / up["nominal"]
            row["gm_over_id"] = float("nan")
            row["id_ua"] = float("nan")
            row["sigma_current_pct"] = float("nan")
        else:
            gm, current = operating[(vk, device.instance)]
            row["sigma"] = sigma
            row["gm_over_id"] = gm / abs(current) if abs(current) > 1e-12 else 0.0
            row["id_ua"] = abs(current) * 1e6
            row["sigma_current_pct"] = 100 * row["gm_over_id"] * sigma
        for figure in FIGURES:
            slope = (up[figure] - down[figure]) / (up["step"] - down["step"])
            row[figure] = slope * sigma
        # per 1% of the device's current, or of its capacitance for a MIM
        percent = 100 * row["sigma"] if device.is_mim else row["sigma_current_pct"]
        row["half_lag_per_pct"] = row["half_lag_diff_deg"] / percent if percent else 0.0
        row["half_gain_per_pct"] = row["half_gain_diff_pct"] / percent if percent else 0.0
        rows.append(row)
    return rows


def group_table(rows):
    groups = {}
    for row in rows:
        groups.setdefault(row["group"], []).append(row)
    totals = {figure: math.sqrt(sum(row[figure] ** 2 for row in rows)) for figure in FIGURES}
    table = []
    for name, members in groups.items():
        sizes = sorted({(row["w_um"], row["l_um"]) for row in members}, key=lambda size: -size[0] * size[1])
        currents = [row["sigma_current_pct"] for row in members if math.isfinite(row["sigma_current_pct"])]
        slopes = [row["gm_over_id"] for row in members if math.isfinite(row["gm_over_id"])]
        entry = {"group": name, "devices": len(members),
                 "sizes": " ".join(f"{width:g}/{length:g}" for width, length in sizes),
                 "gm_over_id": max(slopes) if slopes else float("nan"),
                 "sigma_current_pct": max(currents) if currents else 100 * max(row["sigma"] for row in members)}
        for figure in FIGURES:
            entry[figure] = math.sqrt(sum(row[figure] ** 2 for row in members))
            entry[figure + "_share"] = (entry[figure] / totals[figure]) ** 2 if totals[figure] else 0.0
        entry["quad_deg"] = entry["half_lag_diff_deg"] / 2
        table.append(entry)
    table.sort(key=lambda entry: -entry["half_lag_diff_deg"])
    return table, totals


def write_csv(path, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        for row in rows:
            writer.writerow({key: f"{value:.6g}" if isinstance(value, float) else value
                             for key, value in row.items()})


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=os.path.join(ROOT, "build", "matching"))
    parser.add_argument("--cells", default=os.path.join(ROOT, "cells"))
    parser.add_argument("--jobs", type=int, default=2)
    options = parser.parse_args(argv)

    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        print("matching: PDK_ROOT is not set", file=sys.stderr)
        return 1
    cells_folder = os.path.abspath(options.cells)
    constants = kit_constants(pdk_root)
    devices = read_devices(cells_folder)

    # Loop frequency and settled steering, nominal circuit
    wide = (2e6, 9e6)
    first = nominal(os.path.join(options.out, "nominal"), pdk_root, cells_folder, devices[0], [K_ONE_VK], wide)[0]
    band = (BAND[0] * first["f_loop_mhz"] * 1e6, BAND[1] * first["f_loop_mhz"] * 1e6)
    settled_vk, settled_gain = settled_steer(os.path.join(options.out, "settle"), pdk_root, cells_folder,
                                             devices[0], band)

    # Every device up and down by a step, once at k = 1 and once at the settled k
    cases = [(devices[0].target, 0.0)]
    for device in devices:
        if device.is_mim:
            grown = constants["sw_cap_mim_dw"] * 1e6
            step = CAP_STEP * constants["sw_cap_mim_ca"] * (device.width + grown) * (device.length + grown)
        else:
            step = VT_STEP
        cases += [(device.target, step), (device.target, -step)]
    steers = {"k_one": K_ONE_VK, "settled": settled_vk}
    folders = {name: os.path.join(options.out, name) for name in steers}
    for name, vk in steers.items():
        write_run(folders[name], pdk_root, cells_folder, [vk], devices, cases, band)
    with ThreadPoolExecutor(max_workers=max(1, options.jobs)) as pool:
        results = dict(zip(steers, pool.map(run_ngspice, [folders[name] for name in steers])))

    print(f"loop frequency at k = 1: {first['f_loop_mhz']:.4f} MHz, loop gain {first['loop_gain']:.4f}")
    print(f"settled VK - VKR: {1000 * (settled_vk - K_ONE_VK):.2f} mV, loop gain {settled_gain:.5f}")
    for name, vk in steers.items():
        operating, figures = results[name]
        key = float(f"{vk:.6f}")
        base = figures[(key, 1)]
        rows = sensitivities(devices, figures, operating, constants, key)
        table, totals = group_table(rows)
        write_csv(os.path.join(options.out, f"devices_{name}.csv"), rows)
        write_csv(os.path.join(options.out, f"groups_{name}.csv"), table)
        print()
        print(f"{name}: VK = {vk:.5f} V, f_loop {base['f_loop_mhz']:.4f} MHz, half_gain_diff "
              f"{base['half_gain_diff_pct']:.4f} %, half_lag_diff {base['half_lag_diff_deg']:.4f} deg")
        print(f"{'group':26s} {'n':>3s} {'W/L um':>16s} {'gm/I':>5s} {'sI %':>5s} {'gain %':>7s} {'share':>6s} "
              f"{'lag deg':>7s} {'share':>6s} {'quad':>6s} {'f MHz':>6s}")
        for entry in table:
            print(f"{entry['group']:26s} {entry['devices']:3d} {entry['sizes']:>16s} {entry['gm_over_id']:5.1f} "
                  f"{entry['sigma_current_pct']:5.2f} {entry['half_gain_diff_pct']:7.3f} "
                  f"{100 * entry['half_gain_diff_pct_share']:5.1f}% {entry['half_lag_diff_deg']:7.3f} "
                  f"{100 * entry['half_lag_diff_deg_share']:5.1f}% {entry['quad_deg']:6.3f} "
                  f"{entry['f_loop_mhz']:6.4f}")
        print(f"{'all':26s} {len(rows):3d} {'':16s} {'':5s} {'':5s} {totals['half_gain_diff_pct']:7.3f} {'':6s} "
              f"{totals['half_lag_diff_deg']:7.3f} {'':6s} {totals['half_lag_diff_deg'] / 2:6.3f} "
              f"{totals['f_loop_mhz']:6.4f}")
        print("half_lag_diff per 1% of current (of capacitance for a MIM), cell a and cell b:")
        for label, names in (("I_K (XPK)", ["xpk"]), ("I_tau (XMPT)", ["xmpt"]),
                             ("MIM, all units", ["xc1", "xc2", "xc3"])):
            slopes = [sum(row["half_lag_per_pct"] for row in rows
                          if row["device"] in [f"xcore.{state}.{name}" for name in names])
                      for state in STATE_CELLS]
            print(f"  {label}: " + ", ".join(f"{slope:.3f} deg" for slope in slopes))
        print(f"{name}_sigma_half_gain_diff_pct = {totals['half_gain_diff_pct']:.4g}")
        print(f"{name}_sigma_half_lag_diff_deg = {totals['half_lag_diff_deg']:.4g}")
        print(f"{name}_sigma_quad_deg = {totals['half_lag_diff_deg'] / 2:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
