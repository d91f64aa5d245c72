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
