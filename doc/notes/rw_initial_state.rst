=============================================
Whole-macro bench: initial state and supply
=============================================

1 Symptom
=========

The trim latches of the whole-macro bench must start from hostile codes
(01111, and codes of an earlier trim), and the ready latch from its set
state, so that the clear at reset and the mid-code write are exercised in
every run. With the supply ramped from 0 V, as before, an initial condition
at VDD on a storage node is held only for the operating point. As the
transient starts, the node discharges through its PMOS into the supply at
0 V, and the latch then powers up in whatever state the ramp leaves it.

2 Resolution
============

The supply of rw is at VDD from the start, and every DICE node of the
macro (the 40 trim latches, the ready latch and every transistor cell of the
array) starts at a rail from an initial condition. The transistor cells start
from the inverse of their first write. The hostile codes stand in for the
states that a ramp would leave, and reset is held low for the first 25 ns as
before.
