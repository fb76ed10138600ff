Start-up at ss, 0 C above 1.0 V
===============================

``signoff sim signoff/cumcornerref.toml startup --corner ss --samples 0 --at
temp=0`` (schematic, commit 2694e85) ran the startup bench at ss, 0 C at 1.0,
1.2 and 1.8 V, because the select row's supplies combine with the temperature
given on the command line. The 1.0 V run is the corner's own and passes. The
other two are crossings that no row of the configuration runs, and both fail
in the sensor.

.. list-table::
   :header-rows: 1

   * - Supply
     - Sensor
     - Search
     - VREF
   * - 1.0 V
     - normal
     - done at 0.354 ms, code 0
     - settles in 0.34 ms, ends 0.10 mV from the held-pin operating point
   * - 1.2 V
     - both clocks run together at about 3.1 MHz from 30.4 us
     - done at 37 us, code 0
     - 21.8 mV at 1 ms and 49.6 mV at 5 ms, ends 2.0 mV below the operating point at 22 ms
   * - 1.8 V
     - the slow ring gives 15 edges about 48 us apart and then stops
     - never done
     - held at the precharge level, 89.3 mV

At 1.2 V the two rings oscillate at one rate about ten times the fast ring's
normal rate, so the search counts through its sixteen slow cycles in a few
microseconds and selects before the precharge has brought VREF up. At 1.8 V
the slow ring stops before the search has its 23 edges. Neither cause has been
traced, and the rings are unchanged. The peak current reaches 62 uA at 1.2 V
while the rings run together.
