Periphery standby current
=========================

The first complete periphery drew 112 nA in standby at ff, 1.32 V, 27 C,
against an aim of about 60 nA (0.5 nA a bit is budgeted for the whole
periphery). Two properties of the kit's lv devices caused most of it.

- The lv NMOS leaks more as its channel gets longer. At ff, 27 C, an off
  NMOS of 1 um leaks 0.19 nA at 0.13 um and 0.9 nA at 0.3 um. Longer NMOS
  channels therefore do not help.
- An on NMOS leaks through its gate about as much as an off one does from
  drain to source (0.22 nA for 1 um at 0.13 um), so every NMOS counts
  whatever its state.

The PMOS behave as expected, from 0.5 nA a um at 0.13 um to 0.09 nA a um at
0.2 um. The fix was to put PMOS that are off in standby at 0.15 um to
0.2 um, to keep them at 0.13 um only on the access path, and to make every
NMOS that is not on the access path as narrow as its edge allows. The data
and ready registers use a smaller output stage than the address and access
registers.

The standby current fell to 65.7 nA by ground return. A faster word-line
fall and a stronger precharge and sense-enable drive then added some of it
back, and the current is 71.0 nA, still above the aim but about half of the
periphery's line in the leakage budget. The timing block (30 nA), with its
16 registers, is the largest part left.
