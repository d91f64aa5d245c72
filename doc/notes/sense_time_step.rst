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

The comparison above was made on the earlier slice. The present bench runs
each firing with a largest step of 10 ps, the coarsest step of that
comparison, and reads q at the end of a firing of 1.6 ns. The bench before
it read q at 1.0 ns, and in a tt run 27 of 82 firings were fired again for
5 ns, because near balance q leaves mid-rail late. The time at which q
crossed 90% of VDD at tt is given in the following table (schematic, trim
bench at tt reading q at 1.0 ns).

=====================  ====================
input past balance     q at 90% of VDD
=====================  ====================
0.04 mV                1.458 ns
0.14 mV                1.246 ns
0.44 mV                1.142 ns
0.94 mV                1.080 ns
3.9 mV                 0.965 ns
=====================  ====================

With the firing at 1.6 ns, 2 or 3 of about 50 firings are fired again, now
for 3 ns, and the sense run at tt went from 33 s to 17.5 s of CPU
(schematic, trim bench at tt).
