Whole-circuit runs spent 74 s expanding kit subcircuits
========================================================

A 1 ns run of the whole circuit took 76 s, of which 74 s was "Subckt and Param expansion time". The kit's MOS
devices are subcircuits with many parameter expressions, and about 1,800 of them are instantiated.

Fix: the configuration sets ``set ngbehavior=hsa`` and ``set skywaterpdk`` in ``.spiceinit``, which brought the
expansion to 2.3 s, and solves with KLU.
