===================================
Timing block: half step after ready
===================================

1 Symptom
=========

The half-step element of the eight DACs was driven from the ready latch's
true output, so it was off during the search and on once ready was set. Every
trimmed code was then decided without the half step and used with it, which
moves the residual offset by half a step and leaves it within one whole step
instead of half of one. It was found by reading the timing block against the
trim sequence. The trim bench could not show it, because its sense run drives
the half step from a source of its own.

2 Resolution
============

The half-step inverter pair now takes the ready latch's inverted output, so
``half`` is high while the ready latch is clear and low once it is set. The
trim bench's store run, which runs the timing block itself, fails unless
``half`` is high after the reset and the ready latch is clear.
