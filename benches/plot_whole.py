import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from cornerref import read_raw

runs = sorted((ROOT / "build/signoff/cumcornerref.sim.whole/spec/whole").glob("tt*/whole.raw"))
if len(sys.argv) > 2:
    raw = Path(sys.argv[2])
elif runs:
    raw = runs[0]
else:
    raise SystemExit("no whole-bench run at tt; run `make` first")
traces = read_raw(raw, ["v(vref)", "v(clk_fast)", "v(clk_slow)", "v(osc_en)"])
time = traces["axis"] * 1e3

figure, (top, middle, bottom) = plt.subplots(3, 1, figsize=(7, 6), sharex=False)
top.plot(time, traces["v(vref)"] * 1e3)
top.set_ylabel("vref (mV)")
top.set_xlabel("time (ms)")
top.set_title("whole bench at tt, 1.2 V, 27 C (schematic)")
# tt windows of whole.sp: 0.9 ms after the rings, then 12 ms each
for index, name in enumerate(("ss", "tt", "ff", "merged", "alone")):
    start = 0.9 + 12 * index
    top.axvline(start, color="grey", linewidth=0.5)
    top.text(start + 0.3, top.get_ylim()[1], name, va="top", fontsize=8)

# the first 200 us of ring activity
early = (time > 0.045) & (time < 0.25)
middle.plot(time[early], traces["v(clk_fast)"][early], label="clk_fast")
middle.plot(time[early], traces["v(osc_en)"][early], label="osc_en", linestyle="--")
middle.set_ylabel("V")
middle.legend(loc="upper right", fontsize=8)
bottom.plot(time[early], traces["v(clk_slow)"][early], label="clk_slow", color="C2")
bottom.set_ylabel("V")
bottom.set_xlabel("time (ms)")
bottom.legend(loc="upper right", fontsize=8)
figure.tight_layout()

output = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build/plots/whole_tt.png"
output.parent.mkdir(parents=True, exist_ok=True)
figure.savefig(output, dpi=110)
print(f"wrote {output} from {raw}")
