#!/usr/bin/env python3
"""Sweep of the bare nfet_01v8_lvt over nfet_01v8 pair at tt, ss and ff.

Run from the repository root: python3 sweep/pair_sweep.py
"""

import itertools
import math
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
OUTDIR = ROOT / "build" / "pair_sweep"
TEMPLATE = ROOT / "sweep" / "pair_deck.cir"

CORNERS = ("tt", "ss", "ff")
VDRAIN = 1.2
LVT_LENGTHS = (0.35, 0.4, 0.5, 0.6, 0.7, 1.0)
SVT_LENGTHS = (0.18, 0.25, 0.28, 0.3, 0.33, 0.35, 0.5, 0.7, 1.0)
RATIOS = np.geomspace(0.25, 2.0, 13)
AREA = 20.0
REFERENCE_TEMP = 27.0
FINGER_WIDTH = 20.0

# refinement around the short-svt zero-TC points
TARGET = 0.090
LVT_LENGTH = 0.5
LVT_WIDTH = 1000.0
TOP_WIDTH = 3000.0
FINE_SVT_LENGTHS = np.round(np.arange(0.25, 0.345, 0.01), 3)
FINE_RATIOS = np.geomspace(0.7, 1.25, 23)


def junctions(width, fingers):
    """Inner (shared) and outer diffusion area and perimeter in um."""
    finger_width = width / fingers
    inner = (fingers + 1) // 2
    outer = (fingers + 2) // 2
    return (inner * finger_width * 0.29, 2 * inner * (finger_width + 0.29),
            outer * finger_width * 0.29, 2 * outer * (finger_width + 0.29))


def mos(name, drain, gate, source, model, width, length, fingers=1,
        inner="source"):
    """Kit MOS with numeric junctions, the inner strips on one terminal."""
    area_in, perim_in, area_out, perim_out = junctions(width, fingers)
    if inner == "source":
        sizes = (area_out, area_in, perim_out, perim_in)
    else:
        sizes = (area_in, area_out, perim_in, perim_out)
    return (f"x{name} {drain} {gate} {source} 0 sky130_fd_pr__{model} "
            f"w={width:.4g} l={length:.4g} nf={fingers} "
            "ad={:.4g} as={:.4g} pd={:.4g} ps={:.4g}".format(*sizes))


def fingers(width):
    """Fingers of about FINGER_WIDTH, at least one."""
    return max(1, round(width / FINGER_WIDTH))


def geometry():
    """Every pair: lvt and svt lengths, ratio K_lvt/K_svt and widths.

    Both devices are scaled together until each has the mismatch area.
    Pairs whose svt falls outside the model's width range are skipped.
    """
    pairs = []
    for lvt_length, svt_length, ratio in itertools.product(
            LVT_LENGTHS, SVT_LENGTHS, RATIOS):
        lvt_width = max(AREA / lvt_length, 7.0)
        svt_width = (lvt_width / lvt_length) / ratio * svt_length
        scale = max(1.0, AREA / (svt_width * svt_length))
        lvt_width *= scale
        svt_width *= scale
        if max(lvt_width, svt_width) > 1000:
            continue
        pairs.append((lvt_length, svt_length, ratio, lvt_width, svt_width))
    return pairs


def write_corner(corner):
    """Model file of one process corner from the kit's combined libraries."""
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined"
    if not kit.is_dir():
        sys.exit(f"kit models not found: {kit}")
    params = ["MC_MM_SWITCH=0", "MC_PR_SWITCH=0", "corner_factor=1",
              "process_mc_factor=1", "mismatch_factor=1"]
    files = [f"continuous/parameters_fet_{corner}.spice",
             "continuous/parameters_res_nom.spice",
             "continuous/parameters_cap_nom.spice"]
    files += [f"continuous/models_{part}.spice"
              for part in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    files += [f"corners/{corner}.spice", f"corners/{corner}/specialized_cells.spice",
              "rescap/res_typical__cap_typical.spice",
              "rescap/res_typical__cap_typical__lin.spice"]
    missing = [name for name in files if not (kit / name).is_file()]
    if missing:
        sys.exit(f"kit model files missing: {', '.join(missing)}")
    path = OUTDIR / "corners" / f"{corner}.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("".join(f".param {p}\n" for p in params)
                    + "".join(f".include {kit / name}\n" for name in files))
    return path


def write_deck(corner, pairs, name=None, stacked=False):
    lines = []
    for k, (lvt_length, svt_length, _, lvt_width, svt_width) in enumerate(pairs):
        lines.append(f"vsense{k} d d{k} 0")
        lvt_fingers, svt_fingers = fingers(lvt_width), fingers(svt_width)
        drain = f"d{k}"
        if stacked:
            drain = f"m{k}"
            lines.append(mos(f"top{k}", f"d{k}", drain, drain,
                             "nfet_01v8_lvt", TOP_WIDTH, lvt_length,
                             fingers(TOP_WIDTH), "source"))
        lines.append(mos(f"lvt{k}", drain, f"o{k}", f"o{k}",
                         "nfet_01v8_lvt", lvt_width, lvt_length,
                         lvt_fingers, "source"))
        lines.append(mos(f"svt{k}", f"o{k}", f"o{k}", "0",
                         "nfet_01v8", svt_width, svt_length,
                         svt_fingers, "drain"))
        lines.append(f"iprobe{k} 0 o{k} dc 0 ac 1")
    dc_vectors = " ".join(f"v(o{k}) i(vsense{k})" for k in range(len(pairs)))
    ac_vectors = " ".join(f"v(o{k})" for k in range(len(pairs)))
    text = TEMPLATE.read_text().format(
        corner=corner, corner_file=write_corner(corner), vdrain=VDRAIN, pairs="\n".join(lines),
        outdir=OUTDIR, name=name or corner, dcvectors=dc_vectors,
        acvectors=ac_vectors)
    deck = OUTDIR / f"{name or corner}.cir"
    deck.write_text(text)
    return deck


def run(deck):
    log = deck.with_suffix(".log")
    with log.open("w") as handle:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=OUTDIR,
                                stdout=handle, stderr=subprocess.STDOUT)
    if result.returncode != 0 or "rror" in log.read_text():
        sys.exit(f"ngspice failed on {deck}, see {log}")


def load(name, count):
    dc = np.loadtxt(OUTDIR / f"{name}_dc.txt", skiprows=1)
    ac = np.loadtxt(OUTDIR / f"{name}_ac.txt", skiprows=1)
    if dc.shape[1] != 1 + 2 * count or ac.shape[1] != 1 + 2 * count:
        sys.exit(f"{name}: unexpected columns in the sweep output")
    temps = dc[:, 0]
    vref = dc[:, 1::2]
    current = np.abs(dc[:, 2::2])
    freq = ac[:, 0]
    impedance = ac[:, 1::2] + 1j * ac[:, 2::2]
    admittance = 1 / impedance
    conductance = admittance[0].real
    spot = np.argmin(abs(freq - 10.0))
    capacitance = admittance[spot].imag / (2 * math.pi * freq[spot])
    return temps, vref, current, conductance, capacitance


def analyse(pairs, temps, vref, current, conductance, capacitance):
    """Per pair: VREF at 27 C, first-order TC, box and intrinsic tau."""
    rows = []
    at27 = np.argmin(abs(temps - REFERENCE_TEMP))
    for k, pair in enumerate(pairs):
        slope = np.polyfit(temps, vref[:, k], 1)[0]
        box = vref[:, k].max() - vref[:, k].min()
        tau = capacitance[k] / conductance[k]
        rows.append(dict(
            lvt_length=pair[0], svt_length=pair[1], ratio=pair[2],
            lvt_width=pair[3], svt_width=pair[4],
            vref=vref[at27, k], slope=slope, box=box,
            current0=current[0, k], current27=current[at27, k],
            square0=current[0, k] / (pair[3] / pair[0]),
            conductance=conductance[k], capacitance=capacitance[k],
            tau=tau))
    return rows


def zero_tc(rows):
    """Zero-TC point of each length pair, interpolated in ln(ratio)."""
    points = []
    for lengths in sorted({(r["lvt_length"], r["svt_length"]) for r in rows}):
        group = [r for r in rows
                 if (r["lvt_length"], r["svt_length"]) == lengths]
        group.sort(key=lambda r: r["ratio"])
        for low, high in zip(group, group[1:]):
            if low["slope"] <= 0 < high["slope"]:
                frac = -low["slope"] / (high["slope"] - low["slope"])
                def mix(key):
                    return low[key] + frac * (high[key] - low[key])
                ratio = math.exp(math.log(low["ratio"]) + frac * (
                    math.log(high["ratio"]) - math.log(low["ratio"])))
                points.append(dict(
                    lvt_length=lengths[0], svt_length=lengths[1],
                    ratio=ratio, vref=mix("vref"), box=mix("box"),
                    square0=mix("square0"), tau=mix("tau"),
                    # the pair's own C/g per lvt square, for sizing by tau
                    cap_per_square=mix("capacitance") / (
                        mix("lvt_width") / lengths[0]),
                    g_per_square=mix("conductance") / (
                        mix("lvt_width") / lengths[0])))
                break
    return points


def simulate(named_pairs, stacked=False):
    """Run {name: (corner, pairs)} two at a time and analyse each."""
    decks = [write_deck(corner, pairs, name, stacked)
             for name, (corner, pairs) in named_pairs.items()]
    with ThreadPoolExecutor(max_workers=2) as pool:
        list(pool.map(run, decks))
    return {name: analyse(pairs, *load(name, len(pairs)))
            for name, (corner, pairs) in named_pairs.items()}


def write_csv(name, rows):
    keys = list(rows[0])
    with (OUTDIR / f"{name}.csv").open("w") as handle:
        handle.write(",".join(keys) + "\n")
        for row in rows:
            handle.write(",".join(f"{row[key]:.6g}" for key in keys) + "\n")


def fine_pairs():
    pairs = []
    for svt_length, ratio in itertools.product(FINE_SVT_LENGTHS, FINE_RATIOS):
        svt_width = (LVT_WIDTH / LVT_LENGTH) / ratio * svt_length
        pairs.append((LVT_LENGTH, svt_length, ratio, LVT_WIDTH, svt_width))
    return pairs


def solve_target(points):
    """svt length and ratio whose zero-TC VREF is TARGET."""
    points = sorted(points, key=lambda p: p["svt_length"])
    for low, high in zip(points, points[1:]):
        if (low["vref"] - TARGET) * (high["vref"] - TARGET) <= 0:
            frac = (TARGET - low["vref"]) / (high["vref"] - low["vref"])
            length = low["svt_length"] + frac * (
                high["svt_length"] - low["svt_length"])
            ratio = low["ratio"] + frac * (high["ratio"] - low["ratio"])
            return length, ratio
    sys.exit(f"no zero-TC point at {TARGET * 1e3:.0f} mV in the fine grid")


def sized_pair(svt_length, ratio):
    """Final pair: svt length on the 5 nm grid, svt width in whole fingers."""
    svt_length = round(svt_length / 0.005) * 0.005
    svt_width = (LVT_WIDTH / LVT_LENGTH) / ratio * svt_length
    svt_width = round(svt_width / FINGER_WIDTH) * FINGER_WIDTH
    ratio = (LVT_WIDTH / LVT_LENGTH) / (svt_width / svt_length)
    return (LVT_LENGTH, svt_length, ratio, LVT_WIDTH, svt_width)


def point_line(corner, point):
    ppm = point["box"] / (point["vref"] * 70) * 1e6
    return (f"{corner:6s}  {point['lvt_length']:5.2f}  "
            f"{point['svt_length']:5.3f}  {point['ratio']:5.3f}  "
            f"{point['vref'] * 1e3:7.2f}  {point['box'] * 1e3:6.2f}  "
            f"{ppm:5.0f}  {point['tau'] * 1e3:7.3f}  "
            f"{point['square0'] * 1e12:7.4f}")


def main():
    OUTDIR.mkdir(parents=True, exist_ok=True)
    # the kit's own start-up lines; without hsa, wide multi-finger devices
    # are binned on their total width and find no model
    (OUTDIR / ".spiceinit").write_text(
        "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    header = ("corner  lvt_l  svt_l  ratio  vref_mv  box_mv  ppm_c  "
              "tau0_ms  isq0_pa")

    # coarse grid over both lengths
    pairs = geometry()
    coarse = simulate({corner: (corner, pairs) for corner in CORNERS})
    lines = [header]
    for corner in CORNERS:
        write_csv(f"{corner}_pairs", coarse[corner])
        lines += [point_line(corner, p) for p in zero_tc(coarse[corner])]
    (OUTDIR / "zero_tc.txt").write_text("\n".join(lines) + "\n")
    print(f"zero-TC points, {VDRAIN} V drain, 0 to 70 C, "
          "tau is the bare pair's own C/g at 0 C")
    print("\n".join(lines))

    # fine grid of svt length and ratio at the chosen lvt, under the
    # replica's stacked lvt, which lowers VREF by about 10 mV
    pairs = fine_pairs()
    fine = simulate({f"{corner}_fine": (corner, pairs) for corner in CORNERS},
                    stacked=True)
    chosen = {}
    for corner in CORNERS:
        write_csv(f"{corner}_fine", fine[f"{corner}_fine"])
        chosen[corner] = sized_pair(*solve_target(
            zero_tc(fine[f"{corner}_fine"])))

    # chosen pairs, each at every corner
    pairs = [chosen[corner] for corner in CORNERS]
    check = simulate({f"{corner}_chosen": (corner, pairs)
                      for corner in CORNERS}, stacked=True)
    print(f"\nsized pairs under the stacked lvt (W = {TOP_WIDTH:g} um) at "
          f"every corner, target {TARGET * 1e3:.0f} mV, "
          f"lvt W = {LVT_WIDTH:g} um, L = {LVT_LENGTH:g} um")
    lines = ["sized_for  corner  svt_w  svt_l  ratio  vref_mv  slope_uv_c  "
             "box_mv  ppm_c  tau0_ms  i27_pa"]
    for k, sized_for in enumerate(CORNERS):
        for corner in CORNERS:
            row = check[f"{corner}_chosen"][k]
            ppm = row["box"] / (row["vref"] * 70) * 1e6
            lines.append(
                f"{sized_for:9s}  {corner:6s}  {row['svt_width']:5.0f}  "
                f"{row['svt_length']:5.3f}  {row['ratio']:5.3f}  "
                f"{row['vref'] * 1e3:7.2f}  {row['slope'] * 1e6:10.2f}  "
                f"{row['box'] * 1e3:6.2f}  {ppm:5.0f}  "
                f"{row['tau'] * 1e3:7.3f}  {row['current27'] * 1e12:6.1f}")
    (OUTDIR / "chosen.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))


if __name__ == "__main__":
    main()
