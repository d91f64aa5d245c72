========================================
Trim store: the data pair of a row write
========================================

1 Symptom
=========

The first trim store drove ``blb`` from ``td`` and ``bl`` from ``blb``
through an inverter. In the mid-code write, rows 3 to 0 take 0 together.
Four latches holding 1 pulled ``blb`` low through their access devices while
the write lines rose, ``bl`` followed it through the inverter, and the row
write of 0 was lost (trim bench store run, tt).

2 Resolution
============

Each line now has a driver of its own whose input is never the other line:
``td`` drives the ``blb`` driver and, through a small inverter, the ``bl``
driver. The line
drivers are 2 um PMOS and 1 um NMOS, sized to hold a line against the eight
access devices of four latches written together. The store run of the trim
bench writes the mid code from the hostile start 01111 at every corner and
sample, and fails if any latch misses a write.
