=====================================================
Leak bench: no operating point at ss, 27 C and colder
=====================================================

1 Symptom
=========

At the crossing ss, 1.08 V (worst passives) the leak bench found no
operating point at -40 C or at 27 C (``signoff sim benches/crossings.toml
leak --corner ss_cold``). The direct Newton attempt, dynamic and true gmin
stepping and source stepping all failed, every node ended at NaN, and the
transient stopped at its first time point. At -40 C the first warning was a
singular matrix at an inner node of one of the sequencer's flip-flops.

2 Cause
=======

The bench starts from the macro's state after a trim with the reset already
released and the clock low. Every DICE node has an initial condition, but the
16 registers of the timing block had none. With the clock low the slave of
each rising-edge register, and the master of the falling-edge ready
sampler, is a closed loop that holds whatever the operating point gives it,
so the solver has to choose a state for each of them. At ss and 27 C or
colder none of the steppings reached one.

The deck was cut down by hand at -40 C, with the tran's operating point
and its initial conditions as in the bench. The results are listed below.

==============================================================  ============
deck                                                            result
==============================================================  ============
whole bench, sequencer replaced by resistors on its outputs     fails
timing block alone (store deck of the trim bench, sample 1),    fails
reset high from the start, no register initial conditions
the same, registers from initial conditions                     converges
whole bench, registers from initial conditions                  converges
==============================================================  ============

The singular matrix named in the sequencer was therefore incidental. The
sequencer is off in this bench, and the steppings met its unpowered nodes
while they diverged elsewhere.

3 Resolution
============

The bench generator gives every timing register the state that a trim with
en low leaves: master at 0 V and slave at VDD for the input and access
registers, and the opposite for the ready sampler, which holds the set
latch. These nodes are also checked for a rail when the window opens, as the
DICE nodes are. The operating point is then found at both temperatures. The
run at -40 C then stopped on the bench's checks of the sequencer's outputs
(note "Sequencer outputs while the sequencer sleeps").
