==========================================
Bitcell: lost-feedback fault caught at ss
==========================================

1 Symptom
=========

The planted fault ``dice_lost_feedback`` gates the pull-up of node a by b in
place of d. With it, the strike bench counts one flip at ss (the cell storing
0 is lost at the strike on b) and none at tt, ff, sf or fs. The hold SNM and
read current of the faulty cell are those of the good cell, and its write
time at sf is 0.126 ns against 0.119 ns.

2 Cause
=======

With a 200 ps fall time constant, the charge that a node can take is set
mostly by the current of its restoring device during the strike, not by the
node capacitance. A strike on a and c together meets no interlock, so the
pair threshold of the good cell stands for the critical charge of a plain
cross-coupled pair of these devices. It is 7.5 fC at ss but 11 to 18 fC at
the other corners. A cell whose pair a-b was made of two plain inverters was
run as well, and it too flipped at ss only.

Every single wrong gate connection of the eight ring devices was run at tt and
ss. Of those that keep a working cell (a gate moved to the same-value partner
node), only the pull-ups of a and d flip the cell, at ss and not at tt. Both
were then run at all five corners and flip at ss only.
The others leave a node with both devices off, or both on, in one stored
value, and the snm bench stops with an error on each of them.

3 Resolution
============

The cell is left as sized. Shrinking the devices to lower the critical charge
would weaken the design against real strikes. The strike row runs at all five
corners, so the fault fails that row at ss, and the fault entry relies on that
corner.
