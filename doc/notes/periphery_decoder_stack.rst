Row NOR stack at 0.15 um
========================

To save standby current the row NOR's three series PMOS were once moved from
0.13 um to 0.15 um, and the predecode NAND NMOS narrowed from 1 um to
0.7 um. The decode time at ss rose from 0.27 ns to 0.35 ns, beyond the
0.3 ns budget. The three-device stack is the slowest edge of the decoder.

Both changes were undone. In standby the enable PMOS is off in every row, so
the stack leaks little at 0.13 um. The predecode NAND PMOS then went from
1 um at 0.18 um to 1.2 um at 0.15 um, which brought the deselect time of the
previous row from 0.32 ns to 0.27 ns at ss.
