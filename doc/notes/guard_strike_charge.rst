=========================================
Guard bench: a 10 fC strike tests nothing
=========================================

1 Symptom
=========

The guard bench first struck node a of the ready latch with the
specification's 10 fC, 0.15 ns before a falling clock edge. A copy of the
timing block whose ready sampler read node a directly, without the C-element,
passed the bench at ss, sf and fs. Node a fell no lower than 0.68 V at ss,
0.76 V at sf and 1.05 V at fs (guard bench on the schematic, that copy), so
the sampler never saw a low level and the bench could not tell the two
circuits apart.

2 Cause
=======

With a 200 ps fall time constant the restoring PMOS of the DICE node carries
most of the strike current, so 10 fC on one node never crosses the inverter
threshold at any of these corners. The hazard that the C-element removes needs
a deeper dip.

3 Resolution
============

The guard strike carries 50 fC. With it the copy without the C-element
dropped the sampled ready once at ss, which opened the write gates during the
attack and changed 20 trim latches (22 events in all), while the design
counted none (guard bench at ss, both on the schematic).
