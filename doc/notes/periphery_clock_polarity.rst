Timing block clock polarity
===========================

The first version of the timing block named its clock nets the wrong way
round. The clock buffer drove ``ckb`` from two inverters and ``ck`` from
three, so every input register captured on the falling clk edge and the
ready register on the rising edge.

The periphery timing testbench showed it at tt. An access started at the
falling edge after ready, about 5 ns early, and ``sel0_n`` left the trim
state on the rising edge that raised ready, which is the race that sampling
ready on the falling edge is meant to remove.

The buffer now drives ``ck`` through two inverters and ``ckb`` through
three. The testbench checks the trim levels up to the first edge after
ready, so a swapped clock fails it again.
