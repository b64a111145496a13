* ============================================================================
* lane.spice: one receive lane on the exported bias
* ============================================================================

.subckt lane DIN DOUT CODE3 CODE2 CODE1 CODE0 VBN VBP VDD VSS

Xthermo CODE0 CODE1 CODE2 CODE3 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 VDD VSS thermo
Xbias   VBN VBP VBNF VBPF VDD VSS lanebias
Xline   DIN DOUT T15 T14 T13 T12 T11 T10 T9 T8 T7 T6 T5 T4 T3 T2 T1 VBNF VBPF VDD VSS vernier

* ---------------------------------------------------------------- estimated wire loads
* The filtered bias runs the length of the 15 stages, about 150 um.
Cw_vbnf VBNF VSS 25f
Cw_vbpf VBPF VSS 25f
Cw_din  DIN  VSS 10f
Cw_dout DOUT VSS 10f

.ends lane
