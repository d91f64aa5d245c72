SR latch load on the StrongARM outputs
======================================

The first output latch was a pair of cross-coupled NAND gates driven directly
by lp and ln. With a 30 mV input the StrongARM decided the wrong way at tt
with no mismatch. Two loads caused it. The NAND on the q side was sized twice
the qb side, and the input capacitance of a NAND depends on its state,
because the gate whose series NMOS conducts presents its channel to the
input. Either effect put a few femtofarads more on one output node, which
the StrongARM reads as an offset of more than 30 mV.

The output latch now loads lp and ln with one PMOS gate each, off while the
StrongARM is reset, and the two sides are sized alike. Rule: nothing on lp
or ln may depend on q.

A single PMOS gate on each node did not hold the rule in full. Its Miller
charge loaded the falling side only when q was about to change, which moved
the offset by 7 mV with the previous decision (schematic, run not
recorded). lp and ln now drive one detect inverter each, whose input load is
the same whatever q holds. The trim DAC also sits on lp and ln, and its load
changes with the code only, equally on both sides.
