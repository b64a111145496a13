* ============================================================================
* lane.spice: one receive lane on the exported bias
* ============================================================================

.subckt lane DIN DOUT CODE3 CODE2 CODE1 CODE0 VBN VBP VDD VSS

Xthermo CODE0 CODE1 CODE2 CODE3 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 VDD VSS thermo
Xbias   VBN VBP VBNF VBPF VDD VSS lanebias
Xline   DIN DOUT T15 T14 T13 T12 T11 T10 T9 T8 T7 T6 T5 T4 T3 T2 T1 VBNF VBPF VDD VSS vernier

* ---------------------------------------------------------------- estimated wire loads
* The filtered bias runs the 17 cells of the line, about 170 um. The select
* lines run from the decoder to their stages, 20 to 170 um.
Cw_vbnf VBNF VSS 28f
Cw_vbpf VBPF VSS 28f
Cw_din  DIN  VSS 10f
Cw_dout DOUT VSS 10f
Cw_t1   T1   VSS 2f
Cw_t2   T2   VSS 3f
Cw_t3   T3   VSS 4f
Cw_t4   T4   VSS 5f
Cw_t5   T5   VSS 6f
Cw_t6   T6   VSS 7f
Cw_t7   T7   VSS 8f
Cw_t8   T8   VSS 9f
Cw_t9   T9   VSS 10f
Cw_t10  T10  VSS 11f
Cw_t11  T11  VSS 12f
Cw_t12  T12  VSS 13f
Cw_t13  T13  VSS 14f
Cw_t14  T14  VSS 15f
Cw_t15  T15  VSS 16f

.ends lane
