# Sheet Generators

The sheets of the loop's blocks are written by the scripts in this folder, on the sheet writer sch.py. Each
sheet names its script under its title line. To change one of these sheets, edit its script and run it from any
folder with `python3 xschem/drawing/gen_NAME.py`, then `make netlist`.

| Script | Sheets and symbols it writes |
|---|---|
| gen_cp.py | cp.sch |
| gen_cpbuf.py | cpbuf.sch, cpbuf.sym |
| gen_pfd.py | pfd.sch, pfd_flop.sch, pfd_flop.sym, pfd_sample.sch, pfd_sample.sym |
| gen_tapmux.py | tapmux.sch |
| gen_vcdl.py | vcdl.sch, vcdl_tap.sch, vcdl_tap.sym |

The delay cell, the vernier, the lane bias filter and the decoder are drawn in xschem directly.
