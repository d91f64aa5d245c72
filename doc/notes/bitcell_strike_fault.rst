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

4 On the extracted cell
=======================

Once the bitcell was drawn, the fault as planted (the pull-up of a alone,
gated by b, in the schematic and in the layout) no longer flipped the cell.
The extracted netlist adds wiring capacitance to every node, and with it
the strike bench counted no flip at any of the five corners (pair threshold
11.23 fC at ss; ``signoff sim signoff/huiret.toml strike`` on a faulted
copy). The fault now wires both p-channel gate islands to the node beside
them in their own half, so the pull-ups of a and c are gated by b and d.
That is one slip in the layout, the two crossing wires drawn to the near
node line, and it passes DRC and matches the equally faulted schematic. On
the extracted cell the strike bench counts one flip at ss and none at tt,
ff, sf or fs, so the fault entry again relies on the ss corner. The good
extracted cell keeps its data at every corner, with a pair threshold of
10.74 fC at ss and 15.43 fC at tt.
