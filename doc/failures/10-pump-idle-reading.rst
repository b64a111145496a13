False pump leakage in the first cp bench
=========================================

Idle output current read 10 ns after a VCTRL step showed 0.2 to 0.9 uA. This was the idle stacks' internal nodes
following the output through the cascodes, not leakage. The bench now reads the idle pump as a separate instance
that is never pulsed, 45 ns after each step, and shows 24 nA at typical.
