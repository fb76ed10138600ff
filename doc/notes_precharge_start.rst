Precharge bias left at zero current
===================================

Failure
-------

The first cut of the present precharge had no C1 and no M10. In a scratch
start-up of ref_core at ss, 1.0 V, 0 C (schematic, pins through buf_1
drivers, code 2 selected at 0.35 ms) VREF was only 12.3 mV at selection,
59.3 mV below its final value, and the cell's current fell from about 48 nA
at 100 us to 0.2 nA by 0.35 ms. In a transient of the leaf alone, bias
followed head up the supply ramp and sat at 0.74 V with vdd at 1.0 V, while
ref stayed at 39 mV, so the mirror carried almost nothing.

Cause
-----

A beta multiplier has a second solution with no current. At power-up pre_en
rises with the supply, so hold is never high and never holds bias low, and
the pfet diode M6 charges bias along with head. In weak inversion the loop
leaves the zero-current state only as fast as its leakage lets it, which at
ss, 0 C is far slower than a search. An operating point of the enabled leaf
at ss, 1.0 V, 27 C also landed on that state (level 0.57 mV, no current).

Fix
---

C1, a 20 x 20 um MIM plate from bias to vss, holds bias low while the supply
rises and when hold releases it, so the mirror conducts hard until ref has
risen. In the leaf's transient at ss, 1.0 V, 0 C ref then reaches 0.46 V
5 us after the end of the ramp, and the cell draws at most 0.19 uA while it
starts and 72 nA once settled. M10, a 10/0.5 um
nfet_01v8_lvt with gate and source at vss, keeps a floor of leakage into
the loop, so an operating point with pre_en high finds the working state
(ss, 1.0 V, 27 C: 64.5 mV and 80.4 nA). Both start the loop without any
path from the cell's output.
