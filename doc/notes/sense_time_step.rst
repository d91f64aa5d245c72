Time step of the offset bisection
=================================

With a largest time step of 20 ps the offset found by the bisection moved by
several millivolts between decks that differed only in an unused zero-volt
source, and a 10 mV shift placed on one input device moved the result the
wrong way. The decision of a StrongARM near balance depends on microvolts at
the start of regeneration, and the integration error at 20 ps is larger.

The firing now runs with a 5 ps step. At 10, 5 and 2 ps the same deck gives
the same offset to 0.1 mV, and a 10 mV shift on one input device moves the
offset by 7.4 mV in the expected direction. Figures taken before the change
were discarded.
