Pump current spread of the plain reference
===========================================

The charge pump's current comes from a poly resistor and a diode. Across the corners it spread from -27% to +33%
about typical, mostly from VDD and the sheet resistance. Its resistor was chosen so that the corners sit within
+-30% of the 100 uA design value, which puts typical at 97 uA (cp_block). A self-biased reference would spread
less, but it needs a start-up circuit and a start-up bench, so it was left for the corner work. The loop gain
follows the pump current, and the stability row at the corners will show whether the spread is acceptable.
