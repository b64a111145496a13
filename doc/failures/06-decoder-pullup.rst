Thermometer decoder pull-up drawn as its pull-down
===================================================

The first drawing of the decoder applied the dual twice to each PMOS network, so each pull-up came out parallel
like its pull-down and would have fought it. It was found by reading the netlist before any simulation, and the
networks were redrawn. thermo_block then gave 0 errors at all three corners.
