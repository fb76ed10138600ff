import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from cornerref import read_raw
from cornerref.sequence import CONTROL_PINS, pin_windows

runs = sorted((ROOT / "build/signoff/cumcornerref.sim.whole/spec/whole").glob("tt*/whole.raw"))
if len(sys.argv) > 2:
    raw = Path(sys.argv[2])
elif runs:
    raw = runs[0]
else:
    raise SystemExit("no whole-bench run at tt; run `make` first")
traces = read_raw(raw, ["v(vref)", "v(clk_fast)", "v(clk_slow)", "v(osc_en)"] + [f"v({pin})" for pin in CONTROL_PINS])
time = traces["axis"] * 1e3
vdd = float(traces["v(osc_en)"].max())
_, windows = pin_windows(traces["axis"], {pin: traces[f"v({pin})"] for pin in CONTROL_PINS}, vdd, 100e-6, 50e-9)

figure, (top, middle, bottom) = plt.subplots(3, 1, figsize=(7, 6), sharex=False)
top.plot(time, traces["v(vref)"] * 1e3)
top.set_ylabel("vref (mV)")
top.set_xlabel("time (ms)")
top.set_title("whole bench at tt, 1.2 V, 27 C (schematic)")
for window in windows:
    start = window.start * 1e3
    top.axvline(start, color="grey", linewidth=0.5)
    top.text(start + 0.02 * window.length * 1e3, top.get_ylim()[1], window.name, va="top", fontsize=8)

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
