# sensor count over 30 fixed mismatch seeds at 1.2 V, 27 C at each corner:
# python3 sweep/sensor_mismatch.py -j 4
import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from cornerref import code_for, read_thresholds

CORNERS = {"ss": 0, "tt": 1, "ff": 2}
SEEDS = range(1, 31)
VDD, TEMP = 1.2, 27
OUT = ROOT / "build" / "sensor_mismatch"


def nominal(corner):
    folder = OUT / corner / "nominal"
    command = ["signoff", "sim", "signoff/cumcornerref.toml", "sensor", "--corner", corner, "--samples", "0",
               "--at", f"vdd={VDD}", "--at", f"temp={TEMP}", "-j", "1", "--out", str(folder)]
    subprocess.run(command, cwd=ROOT, check=True, capture_output=True, text=True)
    runs = list(folder.glob("spec/sensor/*/run.sp"))
    if len(runs) != 1:
        raise SystemExit(f"{corner}: expected one nominal run in {folder}, found {len(runs)}")
    return runs[0].parent


def figures_of(text):
    return dict(re.findall(r"^(\w+) = ([-+0-9.eE]+)$", text, re.M))


def finished(folder, deck):
    """A seed measured before with the same deck but for its stop time: the count window
    closes before either stop, so its count stands."""
    def body(text):
        return re.sub(r"^\.param stop = .*$", "", text, flags=re.M)
    if not (folder / "run.sp").is_file() or not (folder / "post.log").is_file():
        return None
    if body((folder / "run.sp").read_text()) != body(deck):
        return None
    figures = figures_of((folder / "post.log").read_text())
    if "count_exact" not in figures:
        return None
    return int(float(figures["count"])), float(figures["count_exact"])


def sample(corner, template, seed):
    folder = OUT / corner / f"seed_{seed}"
    deck = (template / "run.sp").read_text()
    deck, switches = re.subn(r"^\.param MC_MM_SWITCH=0$", ".param MC_MM_SWITCH=1", deck, flags=re.M)
    deck, seeds = re.subn(r"^\.option seed=1\b", f".option seed={seed}", deck, flags=re.M)
    # a seed can slow the slow ring past the bench's window: 15% more time
    deck, stops = re.subn(r"^\.param stop = \{(.*)\}$", r".param stop = {1.15 * (\1)}", deck, flags=re.M)
    if switches == 0 or seeds != 1 or stops != 1:
        raise SystemExit(f"{template / 'run.sp'}: no mismatch switch, seed line or stop to set")
    done = finished(folder, deck)
    if done:
        return done
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text(deck)
    for name in ("cells.spice",):
        shutil.copy(template / name, folder / name)
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\n")
    run = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "run.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or re.search(r"^\s*error", run.stdout + run.stderr, re.I | re.M):
        raise SystemExit(f"{folder}: ngspice failed")
    env = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_CORNER=corner, SIGNOFF_PROCESS=corner,
               SIGNOFF_VDD=str(VDD), SIGNOFF_TEMP=str(TEMP), SIGNOFF_SEED=str(seed),
               SIGNOFF_REPLICA=str(CORNERS[corner]))
    post = subprocess.run([sys.executable, "benches/sensor_post.py"], cwd=ROOT, env=env, capture_output=True, text=True)
    (folder / "post.log").write_text(post.stdout + post.stderr)
    figures = figures_of(post.stdout)
    if post.returncode != 0 or "count_exact" not in figures:
        raise SystemExit(f"{folder}: the post failed")
    return int(float(figures["count"])), float(figures["count_exact"])


def attempt(corner, template, seed):
    """A seed's count, or the reason it has none; the summary lists every seed left out."""
    try:
        return sample(corner, template, seed)
    except SystemExit as error:
        return str(error)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("-j", type=int, default=2)
    cores = parser.parse_args().j
    thresholds = read_thresholds(ROOT / "rtl" / "thresholds.svh")
    lines = ["corner  nominal  mean ln  sigma ln  3 sigma  counts    other replica"]
    failures = []
    for corner, replica in CORNERS.items():
        template = nominal(corner)
        with ThreadPoolExecutor(cores) as pool:
            outcomes = list(pool.map(lambda seed: attempt(corner, template, seed), SEEDS))
        failed = [f"{corner} seed {seed}: {outcome}" for seed, outcome in zip(SEEDS, outcomes) if isinstance(outcome, str)]
        failures += failed
        results = [outcome for outcome in outcomes if not isinstance(outcome, str)]
        if len(results) < 2:
            raise SystemExit("\n".join(failed + [f"{corner}: fewer than two seeds measured"]))
        exact = [math.log(value) for _, value in results]
        mean = sum(exact) / len(exact)
        sigma = math.sqrt(sum((value - mean) ** 2 for value in exact) / (len(exact) - 1))
        counts = [count for count, _ in results]
        wrong = sum(code_for(count, thresholds) != replica for count in counts)
        nominal_count = re.search(r"^count = (\d+)", (template / "post.log").read_text(), re.M).group(1)
        lines.append(f"{corner:6}  {nominal_count:>7}  {mean:7.4f}  {sigma:8.4f}  {3 * sigma:7.4f}  "
                     f"{min(counts)}..{max(counts):<5}  {wrong} of {len(counts)}")
    lines += [f"not measured: {failure}" for failure in failures]
    OUT.mkdir(parents=True, exist_ok=True)
    (OUT / "summary.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))


if __name__ == "__main__":
    main()
