* ============================================================================
* held_lanes.inc: two lanes on the bias of a held VCTRL, for held-bias benches
* ============================================================================
* The including deck supplies vdd and a VCTRL search; this file holds the
* circuit. Every block runs from vdd.

* ---------------------------------------------------------------- control and word
Vc vctrl 0 0.9
Vw wordv 0 {word}

* ---------------------------------------------------------------- reference
* A 50 ohm source with 50 ps edges, three periods long: enough for the search
* runs and the stage delay of the locked run, after which the delay line rests
* and the lanes keep its bias.
Vref refs 0 pwl(0 0 1n 0 1.05n {vdd} 3.5n {vdd} 3.55n 0 6n 0 6.05n {vdd} 8.5n {vdd} 8.55n 0
+ 11n 0 11.05n {vdd} 13.5n {vdd} 13.55n 0)
Rref refs ref 50

* ---------------------------------------------------------------- data
* A 185 MHz clock, unrelated to the reference, from a 50 ohm source through a
* kit buffer. It starts after the 12 ns search runs, so the lanes stay idle
* through them.
Vdin dins 0 pulse(0 {vdd} 14n 50p 50p 2.6527n 5.4054n)
Rdin dins dinb 50
Xdbuf dinb 0 0 vdd vdd din sky130_fd_sc_hd__buf_2

* ---------------------------------------------------------------- delay line and its tap load
Xvcdl ref vctrl refb p12 p11 p10 p9 p8 p7 p6 p5 p4 p3 p2 p1 p10b vbn vbp vdd 0 vcdl
Xmux  p12 p11 p10 p9 p8 p7 p6 p5 p4 p3 p2 p1 refb 0 fb rref vdd 0 tapmux

* ---------------------------------------------------------------- lanes at codes 15 and 0
* Each lane's T inputs are tied to the level its decoder would hold, which
* saves the decoders' devices in every time step. Wire loads as in a lane.
Xfbias vbn vbp fvbnf fvbpf vdd 0 lanebias
Xfull  din outf vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd fvbnf fvbpf vdd 0 vernier
Xzbias vbn vbp zvbnf zvbpf vdd 0 lanebias
Xzero  din outz 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 zvbnf zvbpf vdd 0 vernier
Cw_fvbnf fvbnf 0 28f
Cw_fvbpf fvbpf 0 28f
Cw_zvbnf zvbnf 0 28f
Cw_zvbpf zvbpf 0 28f
Cw_din   din   0 20f
Cw_outf  outf  0 10f
Cw_outz  outz  0 10f

* ---------------------------------------------------------------- receiver flip-flops
* Their clocks are held low: the lanes see the D pin's load.
Xfff outf 0 0 0 vdd vdd qf sky130_fd_sc_hd__dfxtp_1
Xffz outz 0 0 0 vdd vdd qz sky130_fd_sc_hd__dfxtp_1
