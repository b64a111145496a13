# Real-Number Model

## 1 Design

The model is event-driven SystemVerilog for Icarus Verilog (`iverilog -g2012`). Edges are scheduled at real times
with a 1 fs resolution, and the analog state of the loop is carried in `real` variables. The modulator is the RTL
itself (rtl/dsm.sv), clocked by the model's tap 10, so the tap pattern is the one that the silicon makes.

The loop locks the mean selected tap, N_eff = 9 + WORD/256, to one reference period less the offsets of the selector,
the detector and the pump:

    N_eff x t_D = T - (t_FB - t_RREF) - t_offset

and each lane stage adds

    step = gain x (t_D,lane - t_0)

for its data-edge direction, where t_D,lane is the VCDL's curve at the lane's filtered control and t_0 is the part of
the stage delay that the bias does not control.

## 2 Blocks

Each block of the circuit has one module, and each module takes its parameters from one block bench at the same corner.
The modules and their sources are listed below.

| Module | Equation | Parameters | Bench |
|---|---|---|---|
| vcdl_model | tap k follows REFB by k x t_D(VCTRL), taken when the edge enters | 1/t_D against VCTRL, interpolated | vcdl_block |
| tapmux_model | FB follows the selected tap, RREF follows REFB, each by its rise or fall delay | six path delays | tapmux_block |
| pfd_model | tri-state detector, DN leads UP by the in-phase offset, reset after the overlap; EN synchronised on RREF | reset overlap, offset; the release delay is a fixed 100 ps | pfd_block |
| cp_model | i = I_idle(V) + I_up(V) UP - I_dn(V) DN into C1, and the switching charge at each reset; C1, R and C2 stepped by their exact solution | currents and charge at five levels, C1, R, C2 | cp_block |
| lanebias_model | the lane's control follows VCTRL through one pole | mean of the two rails' time constants | lanebias_block |
| vernier_model | DOUT follows DIN by latency x t_D,lane plus the steps of the first CODE stages | gain per direction, t_0, latency, per-stage errors | vernier_block, vcdl_block (t_0) |
| deskew_model | the above with the modulator and its select register, ports as the IP | supply; the select register's delay is a fixed 700 ps, inside the 1.94 ns window | the corner |

## 3 Use

benches/model.py (the sign-off bench named model) runs the block benches through the sign-off header and netlist,
writes deskew_params.svh into its run folder, compiles the modules with model/lock_tb.sv, and runs the lock from EN.
The bench then runs a short whole-circuit transient near lock and prints the model's and the transistors' locked
steps and their difference. benches/inl.py drives vernier_model alone with model/inl_tb.sv for the INL with
mismatch.

model/params/ holds the deskew_params.svh of each corner, copied from the model bench's run folders in the
clean-clone CI run that the README names; they are generated files, and benches/model.py writes them. To run the
model by hand at a corner:

    iverilog -g2012 -I model/params/typical -s lock_tb -o model.vvp rtl/dsm.sv model/*_model.sv model/lock_tb.sv
    vvp -n model.vvp +word=128 +stop_ps=600000 +edges=model_edges.csv

The edge file lists every lane edge and, once a period, the loop's state; deskew.model reads it.

## 4 Limits

The model covers normal operation from the preset. It leaves out the harmonic block and the edge skip of the
detector, the supply, the poles of the bias generator and of the VCDL's bias rails, and each device's noise. Its
lock transient is therefore faster and better damped than the transistors', and only its locked step is held to the
transistors by the agreement row.
