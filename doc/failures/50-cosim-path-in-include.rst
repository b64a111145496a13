Modulator missing from the command benches' decks
=================================================

The first model bench runs at typical locked the short whole-circuit run with a period ratio of 1.042, and the
transistors' step read 10.54 and 10.76 ps against 10.28 and 10.36 ps on the lock bench.

Cause: the modulator's co-simulation names its compiled RTL as $ROOT/build/rtl/dsm.vvp inside spice/dsm.spice.
The sign-off command fills in $ROOT when it inlines a plain deck's includes, but a command bench writes its own
deck, and ngspice reads an included file as it is. d_cosim could not open the file, printed a message that is not
an error line, and SEL stayed low, so the loop locked tap 9 alone (9 x t_D = 5 ns, a ratio of 1.035 at N_eff =
9.3125). The word trim (benches/trim.py) wrote its decks the same way.

Fix: the command benches write out every project include with $ROOT filled in at every level (deskew/bench.py),
and a run whose log says that a file could not be opened, or that the co-simulator's port counts do not match,
fails.
