Resolve time at the slow corner
===============================

The slice must resolve within 0.25 ns from a 30 mV input at ss (1.08 V,
125 C) with the common mode at VDD. It does not yet. From sae at half
supply to q at half supply, with q loaded by 5 fF and a two-inverter
buffer, the slice takes 0.31 ns at ss with no mismatch, at the mid code.

Most of the time goes into regeneration. Both outputs sag to about 0.6 V
before they part, and at 1.08 V and 125 C the cross-coupled pair has little
gain there. A NOR output latch behind inverters added about 0.15 ns and was
replaced by set and reset PMOS on lp and ln (0.52 ns to 0.34 ns). Wider set
PMOS, a wider tail and a lighter PMOS pair gave another 0.03 ns. Wider
cross-coupled devices made it slower, and a wider input pair, a wider mux and
smaller reset devices each moved it by less than 0.01 ns.

The shortfall of 0.06 ns is open. The read access budget totals 1.75 ns
against the 4.0 ns limit of the access row, and the rw bench measures the
access with this slice in place.

The figures above belong to the earlier slice. The set and reset PMOS on lp
and ln have since given way to detect inverters with second inverters and
drivers, because the Miller charge of a PMOS gate on lp or ln loaded the
falling side only when q was about to change. The tail is now 9 um, and the
input and NMOS latch pairs are split into 2 um by 0.3 um devices. A driver
that waited for the losing side to recover took 0.77 ns at ss (schematic,
run not recorded), so the drivers follow the detect inverters at once and
the short dip of q near balance is accepted. No resolve time of the present slice
from 30 mV at ss is recorded yet. Near balance q leaves mid-rail only after
up to about 1.46 ns at tt, which sets the length of the firing in the trim
bench (see the note on the time step of the offset bisection).
