Trim DAC of long switched devices
=================================

The first trim DAC was a set of long NMOS beside the input pair, each from
sp or sn to the tail with its gate at a code bit, so that a set bit adds
current to one side. A unit small enough for a 3 mV step needs a W/L near
0.1, so the devices were 1.7 um to 2 um long. At that length their channel
charge, not their current, set the decision. When the tail fell the
inverted channels drew charge from sp and sn, sp rose above VDD by up to
0.5 V, and at tt the end codes came out on the wrong sides (about -128 mV at
code 0 and +107 mV at code 31). At 0.3 um the current won but the unit was
about ten times too strong.

The DAC is now a set of NMOS capacitors from sp and sn to the code lines,
which is what the long devices were in effect. A unit of 0.15 um by 0.17 um
gives the step, and no current flows at DC.

The NMOS capacitors faded at sf as sp neared their threshold, and their step
grew 2.5 times from sf to fs. The DAC is now a set of PMOS units in
accumulation with the gate on lp or ln, 0.15 um by 0.26 um each, whose load
stays flat down to 0 V. These units draw no current at DC either.
