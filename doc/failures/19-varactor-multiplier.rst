Varactor multiplier applied twice
=================================

A chain of cells loaded with sky130_fd_pr__cap_var_lvt units, written as the kit's xschem symbol writes
them (VM=6 m=6), gave no edge through the chain at 100 and 200 uA in ngspice.

Cause: the varactor's model scales its charge by VM inside the subcircuit, and ngspice scales the whole
instance again by m. A 1 by 0.18 um unit driven from 0 to 1.8 V moved 4.14 fC with VM=1, 141 fC with
VM=6 m=6 (34 times) and 24.8 fC with VM=1 m=6 (6 times).

Fix: a varactor carries VM=1 and its count in m, or is drawn as an instance array. No varactor is in the
cell now (attempt 6 of the step-tracking note).
