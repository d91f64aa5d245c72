===============================
Bitcell: 12T DICE cell
===============================

1 Design
========

The bitcell is a dual-interlocked (DICE) cell of twelve sg13_lv devices. Its
four storage nodes a, b, c and d form a ring. Each node is pulled up by a PMOS
gated by one neighbour and pulled down by an NMOS gated by the other, as listed
below, so a node upset alone is restored by the two nodes that it does not
drive. Stored 1 is a = c = VDD and b = d = 0, so a read of 1 leaves bl high and
discharges blb.

The gate connections are given in the following table.

====  ===============  ===============  ==========
node  PMOS gate        NMOS gate        access to
====  ===============  ===============  ==========
a     d                b                bl
b     a                c                blb
c     b                d                bl
d     c                a                blb
====  ===============  ===============  ==========

The subcircuit is ``bitcell`` with the ports below.

=====  =======================================
port   function
=====  =======================================
bl     bitline of nodes a and c
blb    bitline of nodes b and d
wl     word line, high to read or write
vdd    supply
vss    ground
=====  =======================================

2 Devices
=========

Every device has L = 0.13 um. The sizes and their reasons are listed in the
next table. Junction areas assume a 0.34 um diffusion end on each side of a
device with no sharing, and no wire capacitance is added inside the cell.

==========  ======  ==================================================================
device      W (um)  reason
==========  ======  ==================================================================
pull-up     0.15    minimum, so the access device wins a write at sf
pull-down   0.30    twice the access device, for a cell ratio of 2 in read
access      0.15    minimum, since two parallel paths give about 3x the ss read current
==========  ======  ==================================================================

3 Figures
=========

The cell figures below were taken on the schematic without mismatch, with a
hand-run transient deck that is not part of the project yet. Read current is
taken with both bitlines held at VDD and the word line high. Hold leakage is
the current drawn from vdd, bl and blb with the word line low and both
bitlines at VDD, so it contains the two leaking access devices. Write time
runs from the word line at 50% to the last storage node crossing VDD/2, with
one bitline pulled to ground through 2 kohm and 30 fF on each bitline.

==========================  =========================  =========  ===========
figure                      condition                  value      budget
==========================  =========================  =========  ===========
read current                ss, 1.08 V, 125 C          56.5 uA    15 uA min
hold leakage                ff, 1.32 V, 27 C           0.41 nA    0.5 nA
hold leakage, hot           fs, 1.32 V, 125 C          3.77 nA    reported
hold leakage, hot           ss, 1.08 V, 125 C          0.17 nA    reported
write time                  sf, 1.08 V, -40 C          0.12 ns    1 ns
==========================  =========================  =========  ===========

The snm bench gives the margins below over 20 mismatch samples at each corner.
The hold limit of the macro specification is 200 mV and the read figure of
100 mV is a stretch goal.

======  ====================  ====================
corner  hold_mv (20 samples)  read_mv (20 samples)
======  ====================  ====================
tt      452.2 to 482.7        183.4 to 221.9
ss      408.5 to 440.2        162.8 to 202.0
ff      476.8 to 504.5        195.5 to 233.0
sf      431.9 to 457.0        204.4 to 242.8
fs      435.8 to 467.4        139.3 to 175.5
======  ====================  ====================

The strike bench gives the figures below at the five corners, without
mismatch.

======  =====  =================
corner  flips  pair_threshold_fc
======  =====  =================
tt      0      12.35
ss      0      7.52
ff      0      17.92
sf      0      11.28
fs      0      12.55
======  =====  =================

4 Testbenches
=============

4.1 snm
-------

The bench makes two DC sweeps of one cell in each mode. Sweep x drives a and
c together and records b and d. Sweep y drives b and d together and records a
and c. Each node is then the output of one whole inverter, because both of its
gates move with the sweep. Driving one node alone would leave the partner
node of the other half floating or held by leakage, and the square would be
set by leakage.

Each adjacent pair (a-b, b-c, c-d, d-a) forms one butterfly from two of the
four curves. The largest square in each lobe is found in axes turned by 45
degrees, where the gap between the two curves along the (1, 1) direction is
the diagonal of the square. The two lobes are the two stored values. The
printed figure is the worst over the four pairs and both lobes. Hold is taken
with wl low and read with wl high, with both bitlines held at VDD in both
modes. The swept sources force every storage node, so the cell has no free
state to check for a mid-rail start in this bench. One run takes about
1.3 s of CPU at ss.

4.2 strike
----------

A double-exponential current of 10 fC (20 ps rise and 200 ps fall time
constants) hits node b in hold at 1 ns and node a at 6 ns, on one cell storing
1 and one storing 0. Each strike pushes its node toward the opposite rail.
The cells start from initial conditions on all four nodes, with wl low through
the bench input driver and both bitlines at VDD. The bench stops with an error
when a storage node lies between 10% and 90% of VDD 10 ps before a strike.
At 11 ns every node must be within 10% of VDD of its stored rail, and each
cell that is not counts in ``flips``.

``pair_threshold_fc`` is the least charge that flips the cell when both nodes
of a same-value pair (a with c, or b with d) are struck together, searched by
bisection to 0.05 fC between 0 and 100 fC. The four cases (two pairs, two
stored values) are searched in parallel, one transient a step, and the worst
is printed. One run takes about 11 s of CPU at ss.

5 Known weakness
================

A strike shared by a same-value pair defeats the interlock, as in every DICE
cell. At ss the pair threshold is 7.5 fC, below the 10 fC of the single-node
case, so a particle that deposits charge on both a and c, or on both b and d,
can upset the cell at the slow corner. The layout is to place the two nodes
of each pair as far apart as the cell allows, to make a shared strike less
likely.
