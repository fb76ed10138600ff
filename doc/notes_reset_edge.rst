Reset held from time zero in the logic simulations
==================================================

The calibration flops are reset only by the falling edge of rst_n. In a run that holds rst_n low from time zero, the first simulations of the logic saw no such edge, so the flops kept their start values.

Verilator starts every variable at 0, so rst_n never fell. The d_cosim library built without ``--x-initial-edge`` gave en_* and sel_* at 0 during the reset of tests/cases/cosim_check.sp (enables_reset = 0), where they must be 7. The library and the Verilator testbench are now built with ``--x-initial-edge``, which turns the start value into an edge as an event-driven simulator does, and the deck prints enables_reset = 7.

In Icarus a declaration initializer raises no event either. The testbench therefore drives rst_n and both clocks from an initial block, so the step from the unknown start value is a reset edge.
