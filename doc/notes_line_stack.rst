Replica line sensitivity
========================

The bare pair moves 9 mV/V with its lvt drain (9 %/V at 90 mV) because of
the drain-induced shift of the L = 0.5 um lvt. A stacked lvt of the same size
reduced this only to 2.3 mV/V, and a longer, weaker stack made it worse,
because the lower lvt was then left with under 60 mV of drain and ran near
triode.

The stacked lvt (M4) is three times the width of the replica lvt (M5), so M5
keeps about 0.25 V of drain and sees about 45 mV/V of the supply. This
gives 0.81 to 0.86 %/V at every corner, against the specification's 1 %/V.
The margin is small, and a wider or second stacked lvt is the next step if
extraction moves it.
