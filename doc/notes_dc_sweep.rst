False solutions in the dc sweeps
================================

The tc and line benches first swept temperature and supply with ngspice's dc
analysis, which starts each step from the previous solution. With the sensor
in the netlist, the step to 35 C at tt landed on a false solution with vref at
3 mV, and the points after it stayed on a slightly different branch, so the box
read 86.5 mV (13,800 ppm/C). At ss the points scattered by about 0.5 mV, and the
line sweep at tt scattered by 0.1 mV (1.03 %/V against 0.90 %/V). Raising the
dc iteration limit (itl2=500) smoothed ss but not the tt step.

Each bench now runs one operating point a temperature or a supply in a loop,
each solved from the start, and writes the points with wrdata. The same
corners then give 67, 153 and 51 ppm/C and 0.90, 0.88 and 0.92 %/V at tt, ss
and ff (signoff sim of tc and line, schematic), smooth to the microvolt.

With the precharge in ref_core, the line bench at tt gave 126 mV at 1.75 V and
the tc bench at ss gave a box of 94,000 ppm/C (``signoff run``, schematic). At
those points vddf had solved to 912 V, the false operating point that the
res_xhigh_po model of the rail filter allows, and the replicas followed it.
Each operating point now starts vddf from the corner's supply with a nodeset,
and the same benches give 0.90, 0.87 and 0.92 %/V and 78, 177 and 56 ppm/C at
tt, ss and ff (signoff sim of line and tc at this state, schematic).

The vref bench's mismatch run at ff, 1.2 V, 27 C (``signoff sim
signoff/cumcornerref.toml vref --corner ff --samples 30``, schematic) lost
sample 21 the same way. Its operating point stopped with "out of range for ^"
in the third segment of the rail filter of the bench's second, tt-sized copy,
so the run gave 29 values and the row no figure. The vref bench now starts both
copies' vddf from the supply with a nodeset, and all 30 samples at ss and ff
are measured. The same run at tt then lost sample 29 in a resistor of
osc_bias's string, which floats while the sensor is off.

With the revised osc_bias, the tc bench at ss (``signoff run``, schematic) failed
its operating point at 25 C after gmin and source stepping, fell back to a
transient operating point and ran until signoff's 30-minute limit. Solved alone
at 25 C the same netlist converged, so the failure followed the solution
carried from the point before. The bias's start-up latch and its resistor
string are now started from their off levels with a nodeset in the tc, line and
vref benches, and the 15 points at ss then solve in turn (178.1 ppm/C; 77.9 and
56.1 ppm/C at tt and ff, ``signoff sim`` of tc). A ``reset`` before each point
was tried instead and gave a false solution with vref at 1.4 mV at 25 C.

The idle, whole and ripple benches start at full supply, so their transients
also begin from an operating point, and they had no nodeset. With the rings' hold
devices of the note on starved source nodes in place, ``signoff sim signoff/cumcornerref.toml idle
--corner tt --samples 0 --at vdd=1.8`` (schematic) began from a false solution
with the rail filter's inner nodes near 1e15 V, vddf at -1.7 V and 1.1 mA
flowing back into the supply, and stopped on a time step of 2.5e-18 s at
200 us. The same operating point with the hold devices' gates tied to vss
solved normally (0.27 uA), so the hold devices only moved the solver's path.
These three benches now carry the same nodeset as the tc and line benches,
and the operating point of the 1.8 V idle deck then gives 0.27 uA with vddf
at 1.796 V.

With the code-aware precharge and its parked stacks, the loop of operating
points failed again. CI on the previous submission gave 10,341 ppm/C at tt and
no line figure at ss ("out of range for ^"). In a scratch copy of the tc deck at
tt, every operating point now needed gmin stepping; at 35 C gmin and source
stepping both failed, and ngspice's fallback, a transient operating point of
only 10 us, ended with vddf at 0.81 V and vref at 24.8 mV. The line deck at ss
did the same at 1.4, 1.5 and 1.55 V (vref 3 to 75 mV), because its nodeset holds
vddf at the corner's supply while the loop moves the supply. Tried in scratch:
itl1=1000 alone (tt clean, ss 1.4 V still false), more nodesets on the rail
filter, vref and the divider flops (35 C still false), rshunt of 1e13 and 1e15
ohm (no help), a longer transient operating point (50 ms: 0.37 mV off; 500 ms:
too slow), a nodeset that follows the supply through alterparam and reset (ss
1.5 V still false), and a dc sweep with the default iteration limits (glitches
of 0.1 to 63 mV at tt and ss). A dc sweep with itl1 and itl2 at 1000, which starts
each point from its neighbour, was smooth at all three corners in scratch, and
the benches then ran it: 81.9, 186.6 and 58.6 ppm/C and 0.899, 0.874 and 0.922 %/V
at tt, ss and ff (``signoff sim signoff/cumcornerref.toml tc`` and ``line``
``--corner tt,ss,ff``, schematic), with every step of the line sweep between
0.034 and 0.049 mV.

Once the kit cells were simulated with their extracted capacitance, the line
sweep at ff printed "out of range for ^" from the rail filter's res_xhigh_po in
the local CI run of commit b92fee5, and signoff rightly took the run as failed,
although gmin stepping then reached the points. A sweep from 1.0 V with the
nodeset at 1.0 V, and two sweeps down and up from the corner's supply, both
overflowed the same model at ff. The line bench is therefore no longer a DC
analysis: it starts from 0 V, holds 1.0 V for 30 ms while the replica settles,
and climbs to 1.8 V in 16 steps of 50 mV held 20 ms each, and the post reads
vref at the end of each step after checking that it moved less than 1 uV over
the step's last 2 ms. At tt, ss and ff that gives 0.899, 0.875 and 0.922 %/V,
with at most 0.37 uV of movement (``signoff sim signoff/cumcornerref.toml line
--corner tt,ss,ff``, schematic, 17 s on three threads), against 0.899, 0.874
and 0.922 %/V from the dc sweep. The tc bench keeps its dc sweep of temperature,
which ran clean at all three corners in the same CI run.
