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

Second stacked lvt
------------------

The design target of 0.8 %/V at 27 C leaves margin for extraction. With the
single stack the signoff line bench gives 0.900 %/V at tt, 0.874 %/V at ss
and 0.922 %/V at ff (27 C), and 1.002 %/V at ff and 70 C, so the stack node
still passes about 45 mV/V of the supply to the replica lvt.

A second stacked lvt (W = 9000 um in 450 fingers, L = 0.5 um, gate tied to
source) was placed between the header and M4 in each replica. Its width is
three times M4's, for the same reason that M4 is three times M5's, so M4 keeps
its drain. In a deck of ref_core alone that steps its operating points as the
vref, tc and line benches do (schematic, each corner's own replica), it gives:

.. list-table::
   :header-rows: 1

   * - Corner
     - Line, 27 C
     - VREF at 1.2 V, 27 C
     - TC at the corner's supply
   * - tt
     - 0.107 %/V (0.900 today)
     - 88.80 mV (89.59)
     - 74 ppm/C (68)
   * - ss
     - 0.103 %/V (0.874)
     - 89.13 mV (89.91)
     - 165 ppm/C (156)
   * - ff
     - 0.112 %/V (0.922)
     - 89.18 mV (89.97)
     - 52 ppm/C (51)

Line sensitivity falls by about eight times and every replica stays within
2 mV of the 90 mV target and within 250 ppm/C. The replicas are left with the
single stack for now, because the time constant gets slightly worse. In the
whole bench's replica windows with the rings held off (schematic, ss, 1.0 V,
0 C) the fitted tau of the steps into the ss-, tt- and ff-sized replicas rises
from 4.90, 4.38 and 4.27 ms to 5.00, 4.45 and 4.34 ms, and settling to 1%
takes 0.2 to 0.3 ms longer. The new stack node also adds 4500 um2 of gate to
a node that is charged only through body effect, which lengthens the tail
that the start-up settling budget already carries for the first stack node.
That tail has not been measured against the 5 ms settling row.
