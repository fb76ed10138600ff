import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from cornerref import corner, emit, read_raw, require_transistors, run_folder, window_mean

CODE_NAMES = ("ss", "tt", "ff")
MEASURE = (2.0e-3, 3.0e-3)

folder = run_folder()
setting = corner()
vdd = setting["vdd"]
chosen = CODE_NAMES[setting["replica"]]


def pulse(start, stop):
    return f"pwl(0 0 {start} 0 {start + 1e-9} {vdd} {stop} {vdd} {stop + 1e-9} 0)"


def held_until(stop):
    return f"pwl(0 {vdd} {stop} {vdd} {stop + 1e-9} 0)"


# all replicas merged while the sensor runs for 100 us, then the chosen one alone
sources = [f"vosc_en osc_en_in 0 {pulse(50e-6, 150e-6)}"]
for name in CODE_NAMES:
    sources.append(f"ven_{name} en_{name}_in 0 " + (f"{vdd}" if name == chosen else held_until(250e-6)))
    sources.append(f"vsel_{name} sel_{name}_in 0 " + (f"{vdd}" if name == chosen else held_until(200e-6)))
sources.append(f"vpre_en pre_en_in 0 {held_until(200e-6)}")

pins = ["osc_en", "pre_en"] + [f"{kind}_{name}" for name in CODE_NAMES for kind in ("en", "sel")]
def simulate(name, text):
    """write a deck into the run folder and run ngspice on it, failing on any error"""
    (folder / f"{name}.sp").write_text(text)
    run = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    log = folder / f"{name}.ngspice.log"
    log.write_text(run.stdout + run.stderr)
    if run.returncode != 0 or re.search(r"^\s*error", run.stdout + run.stderr, re.I | re.M):
        raise SystemExit(f"ngspice failed on the {name} deck, see {log}")


deck = f"""idle: supply current after calibration, code {setting['replica']}
.include {os.environ['SIGNOFF_HEADER']}
.include {os.environ['SIGNOFF_NETLIST']}
.include {ROOT}/benches/fixture.spice
.include {ROOT}/spice/cumcornerref_analog.spice
.temp {setting['temp']}
.param vdd={vdd}

vsource source 0 {vdd}
xfeed source vdd supply_feed
vmeter vdd vdd_ip 0
{chr(10).join(sources)}
{chr(10).join(f"xd_{pin} {pin}_in {pin} vdd 0 pin_driver" for pin in pins)}
xdut vdd_ip 0 vref en_ss en_tt en_ff sel_ss sel_tt sel_ff pre_en osc_en clk_fast clk_slow cumcornerref_analog
xload vref 0 vref_load
xclk_fast clk_fast div_fast vdd 0 clock_load_fast
xclk_slow clk_slow div_slow vdd 0 clock_load_slow
* the run starts at full supply: the rail filter and the off bias start from their own levels,
* or the operating point can land on a false solution of the resistor string
.nodeset v(xdut.xcore.vddf)={{vdd}} v(xdut.xsensor.xbias.ns)=0 v(xdut.xsensor.xbias.nb)={{vdd}} v(xdut.xsensor.xbias.st)={{vdd}} v(xdut.xsensor.xbias.stb)=0 v(xdut.xsensor.xbias.vbc)=0

.control
set num_threads=1
save i(vmeter) v(vref) v(clk_fast) v(clk_slow)
tran 1n 3m 0 2u
write idle.raw i(vmeter) v(vref) v(clk_fast) v(clk_slow)
.endc
.end
"""
simulate("idle", deck)
require_transistors(folder, ["ref_core", "sensor"])

traces = read_raw(folder / "idle.raw", ["i(vmeter)", "v(clk_fast)", "v(clk_slow)"])
time = traces["axis"]
analog = window_mean(time, traces["i(vmeter)"], *MEASURE)
tail = time > MEASURE[0]
for clock in ("clk_fast", "clk_slow"):
    if traces[f"v({clock})"][tail].max() > 0.1 * vdd:
        raise SystemExit(f"{clock} is not held low after the sensor is disabled")

# the logic's leakage from the typical Liberty, as the row defines it; each run
# synthesises into its own folder, because the corners run at the same time
logic_folder = folder / "logic"
leakage = subprocess.run([sys.executable, str(ROOT / "flow" / "leakage.py"), str(logic_folder)], cwd=ROOT, capture_output=True, text=True)
match = re.search(r"^logic_leak_na\s*=\s*([0-9.eE+-]+)", leakage.stdout, re.M)
if leakage.returncode != 0 or match is None:
    raise SystemExit("the logic's leakage figure could not be made:\n" + leakage.stdout + leakage.stderr)
logic = float(match.group(1)) * 1e-9

# the synthesised cells as transistors at this corner, released from reset with both
# clocks held low, so that every flop holds a defined state: the search's start, with
# osc_en high and done low, not the state after done. An operating point with rst_n
# high and no reset left two flops of the counter at mid-rail, with 73 uA through
# the cells at ff, 1.8 V, 70 C. A whole search on clocks at the corner's count was
# tried and takes about 1 s of CPU a clock edge, some 5 minutes a corner.
cells = folder / "calibration_cells.spice"
typed = subprocess.run([sys.executable, str(ROOT / "flow" / "logic_spice.py"), str(cells), str(logic_folder)], cwd=ROOT, capture_output=True, text=True)
if typed.returncode != 0:
    raise SystemExit("the synthesised netlist could not be typed out:\n" + typed.stdout + typed.stderr)
# the synthesised cells come from the kit's SPICE library, without extracted wiring
kit_cells = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"
if not kit_cells.is_file():
    raise SystemExit(f"no kit cell library at {kit_cells}")
RESET_UNTIL = 1e-6
LOGIC_WINDOW = (20e-6, 40e-6)
logic_deck = f"""idle logic: synthesised search as kit cells, released from reset with the clocks low
.include {os.environ['SIGNOFF_HEADER']}
.include {kit_cells}
.include {cells}
.temp {setting['temp']}

vlogic vdd 0 {vdd}
vreset reset_n 0 pwl(0 0 {RESET_UNTIL} 0 {RESET_UNTIL + 1e-9} {vdd})
xlogic reset_n reset_n 0 0 osc_en en_ss en_tt en_ff sel_ss sel_tt sel_ff pre_en code_1 code_0 done vdd 0 calibration_cells

.control
set num_threads=1
save i(vlogic) v(done) v(osc_en)
tran 10n {LOGIC_WINDOW[1] + 1e-6} 0 100n
write idle_logic.raw i(vlogic) v(done) v(osc_en)
.endc
.end
"""
simulate("idle_logic", logic_deck)
logic_traces = read_raw(folder / "idle_logic.raw", ["i(vlogic)", "v(done)", "v(osc_en)"])
inside = (logic_traces["axis"] >= LOGIC_WINDOW[0]) & (logic_traces["axis"] <= LOGIC_WINDOW[1])
for name, level in (("done", 0.0), ("osc_en", vdd)):
    if abs(logic_traces[f"v({name})"][inside] - level).max() > 0.1 * vdd:
        raise SystemExit(f"{name} of the synthesised search leaves {level} V in the current window")
logic_cells = -window_mean(logic_traces["axis"], logic_traces["i(vlogic)"], *LOGIC_WINDOW)

emit("idd_analog_na", analog * 1e9)
emit("idd_logic_na", logic * 1e9)
emit("idd_na", (analog + logic) * 1e9)
emit("idd_logic_cells_na", logic_cells * 1e9)
emit("idd_corner_na", (analog + logic_cells) * 1e9)
