Select register clock to SEL
============================

The dsm_flow bench, the modulator through the kit's stock OpenROAD flow, read a setup slack of -0.628 ns at
ss_n40C_1v60 with the 5% derate and max RC. Clock to SEL took 1.628 ns against its 1.0 ns budget from the clock
port. The flow's two-level tree (port 0.142 ns, clkbuf_8 root 0.301 ns, clkbuf_8 leaf 0.246 ns) brought the clock
to the select register at 0.689 ns, and the register's dfxtp_1 took 0.938 ns from CLK to SEL. Hold (+0.047 ns at
the fast corner) and routing (no violation) were met.

Cause: the clock port is driven by buf_1, as in the transistor netlist, and at this corner buf_1 is weak. Every
femtofarad on the clock port adds about 30 ps to clock to SEL, through the port's delay and the slower clock edge
at CLK. An OpenSTA run with the slow Liberty file and the flow's derates, one flip-flop with 15 fF on Q and only
its CLK pin plus the listed extra load on the port, gave the arrivals at SEL below.

=====================  ======  ======  ======
Extra load on clock    0 fF    2 fF    5 fF
=====================  ======  ======  ======
dfxtp_1 (ns)           0.922   0.988   1.086
dfxtp_2 (ns)           0.848   0.914   1.012
dfxtp_4 (ns)           0.846   0.911   1.010
=====================  ======  ======  ======

No buffer can stand between the port and the select register, because one stage costs more than the 0.06 ns that
dfxtp_1 leaves. Without a tree the ten other sinks would load the port with about 30 fF. So a shallower tree was
not run. The select register must sit on the port net beside the input of a root buffer that drives the rest, and
even then dfxtp_1 has at least 1.6 fF of root input and some wire to carry on top of the 0.922 ns.

Attempts
--------

Every attempt is a full run of dsm_flow. The latency is the arrival of the clock at the select register's CLK
pin, and it includes the port's own delay. Latency, clock to Q and the first setup slack are at ss_n40C_1v60.

===  ==============================================  ========  =========  ================  ================  =====  ===
No.  Change                                          Latency   Clock to   Setup slack       Hold slack        DRC    CPU
                                                     (ns)      Q (ns)     slow / fast (ns)  slow / fast (ns)         min
===  ==============================================  ========  =========  ================  ================  =====  ===
0    stock tree, dfxtp_1                             0.689     0.938      -0.628 / +0.505   +0.190 / +0.047   0      1.42
1    select register on the clock port, the other    0.086     0.928      -0.015 / +0.707   +0.081 / +0.052   0      1.20
     ten sinks behind one clkbuf_4 beside it, clk
     and sel pins under the register, bottom core
     margin one row, clock routing from met1
2    as 1, root buf_2 mirrored so that its input     1.671     0.882      -1.553 / +0.192   +0.050 / +0.065   0      1.27
     abuts CLK
3    as 1, root clkbuf_4 mirrored, CTS told to       0.083     0.850      +0.067 / +0.733   +0.074 / +0.058   0      1.42
     skip the port net, select register dfxtp_2
===  ==============================================  ========  =========  ================  ================  =====  ===

In attempt 1 CTS left the port net alone because a clock buffer already drove it, so the root buffer was the whole
tree. The port net carried 0.69 fF of wire and SEL 0.31 fF, and the root's 2.1 fF input with that wire put 0.09 ns
on the bare register's 0.922 ns. The same routed layout, timed again in OpenSTA with the root swapped for buf_2
(0.4 fF lighter input), read -0.001 ns. The same run with dfxtp_2 or dfxtp_4 in place read +0.061 and +0.064 ns.

Attempt 2 failed for a different reason. CTS does not count buf_2 as a clock buffer, so it built a tree on the port
net and balanced the select register against the other sinks with it. Five clkbuf_16 stages, two of them delay
stages, stood ahead of the register, and the latency rose to 1.67 ns.

Fix
---

Attempt 3 is the flow. The clock and SEL pins sit 6.9 um apart on the bottom edge. The select register is fixed
in the bottom row with CLK over the clock pin and Q over the SEL pin, and a mirrored clkbuf_4 abuts it on the left
and drives the other ten sinks. CTS skips the port net, so its log reports no clock net, and the flow builds no
other tree. The select register is dfxtp_2, which the flow keeps by leaving the other dfxtp sizes out. dfxtp_4 gave
3 ps more in the check above for a larger cell.

Clock to SEL is 0.933 ns at ss_n40C_1v60 (0.083 ns port, 0.850 ns clock to Q), 67 ps inside the budget. The
accumulator is clocked 0.39 ns after the select register at the slow corner and 0.14 ns at the fast corner. That
skew helps hold into the select register and takes setup from it, which keeps 0.613 ns. The worst clock-pin slew is
0.21 ns at the slow corner.

What stands: the select flip-flop of the modulator's transistor netlist must be the same cell as in the RTL. At
this revision the transistor netlist still carries dfxtp_1, so the co-simulation benches drive SEL from a weaker
cell than the layout.
