Vernier layout failed metal1 spacing and area
=============================================

The first drawing of the vernier row gave 264 errors in Magic's full rules: 192 of metal1 spacing (met1.2) and
72 of metal1 area (met1.6). KLayout's deck was not run on it.

Cause: in every cell the drain stub of the PMOS inverter and the riser of the load comb land on one track
0.125 um apart. The two via pads belong to one net but do not touch, so the spacing rule applies to them. The
area errors were the lone metal1 pads on the gate contacts of the dummy cells, which need no metal1 because
their gates reach the rails in local interconnect.

Fix: the script joins two via pads of one net on one track with a metal1 bridge when they lie within 0.8 um,
and the dummy gate contacts stop at local interconnect. Magic then reports no error, and the KLayout deck none.
