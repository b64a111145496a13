Supply edge at the lane's exit
==============================

With the bias rails shielded (failure note "Select lines coupled the supply into the lane bias"), two drawn lanes
at the VCTRL of the word's stage delay still moved their full-code delay by 6.56 ps at typical, 12.40 ps at
slow_cold and 6.39 ps at fast_hot under the specification's square wave with 185 MHz data (held-bias decks made
while building, word 80). The largest shifts belong to edges that leave the code-0 lane within a few hundred
picoseconds after a supply edge, so that the code-15 edge, 150 ps behind, is still inside its lane when the
supply moves.

Cause: a single lane's latency was read under a 50 mV supply step placed at every point of its flight (ideal
rails, slow_cold). The starved stages change by a few picoseconds each, alike in both lanes. The output path
after the last starved node changed by about 19 ps within its last 420 ps: a minimum tap inverter with a slow
input and a standard-threshold driver, both with little overdrive at 1.62 V and -40 C. A step between the two
lanes' exits reaches that whole change in one lane only.

Attempts, each on the same decks:

- The tap inverter of the lead-out cell and the driver 4 to 8 and 2 to 3 times wider: the largest shift of a
  single-edge scan at slow_cold fell from 10.6 to 9.3 ps, because the wider gate slowed the node that drives it.
  Not kept.
- The lane filter's decoupling split about 5 % to the opposite rail, so that a supply step raises both starve
  currents with the swing: 5.29 ps at typical, but 12.45 ps at slow_cold, whose delay does not grow with VDD,
  and 6.77 ps at fast_hot. Not kept.
- A low-threshold output inverter of its own on the lead-out node, driving a low-threshold driver, with the tap
  inverter left as the node's load: the single-edge scan at slow_cold fell to 7.0 ps, and the held-bias decks
  read 4.08, 6.70 and 5.26 ps. Kept.

The supply_drawn bench holds this set-up (make drawn). Its data meets the ripple at phases about 0.54 ns apart,
and the shift of an edge leaving just after a falling supply edge changes by several picoseconds within that
spacing, so the decks above and the bench caught the peak at different phases. The bench's row now starts the
ripple at four phases 135 ps apart; with the last change and word 128 the largest of the four is 7.99 ps at
typical, 10.61 ps at slow_cold and 6.13 ps at fast_hot (runs of commit f4f6a8f). The row stays on the pending list
with these figures. What is left is the starved node before the output path, whose transition a
supply edge moves in one lane and not in the other; reducing it means changing the cell that every stage and the
delay line share.
