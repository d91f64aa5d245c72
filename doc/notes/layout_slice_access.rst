===========================================
Drawn sense slice: read access at ss missed
===========================================

1 Failure
=========

With the extracted bitcell and the extracted sense slice in the macro, the
read access at ss is 4.168 ns against the specification's 4.0 ns, where the
schematic gave 1.947 ns (``signoff sim signoff/huiret.toml rw --corner ss
--samples 0``). Every bit still reads right and every code is 16, but the
supply current at ss rose from 189.8 uA to 270.6 uA, and the least split at
the sense enable fell from 754.9 mV to 118.7 mV.

2 Cause
=======

The drawn slice is 35.62 um by 159.28 um, a column of fifteen device rows,
each with its own Metal2 channels and Metal3 spines that run most of the
slice's height. Its extracted wiring is 580 fF. The nets that set the read
carry most of it, as the table below lists (one slice, capacitance only).

========  ===========
net       wiring, fF
========  ===========
lp, ln    52.6, 52.9
inp, inn  24.8, 24.7
sae       21.9
q         11.5
bl0       8.8
========  ===========

In the critical read at ss (``python3 -m huiret.plot_read`` on the run's
folder) the sense enable, which drives eight slices, takes about 1.3 ns to
rise, where it took 0.6 ns on the schematic. The bitline of the read cell
falls about three times slower, because the mux now loads it with the
wiring of inp, and the latch needs about 0.8 ns to resolve its doubled load
on lp and ln. The input pair sees both bitlines drop together, the reference
side to about 0.67 V, which leaves the NMOS input pair little overdrive at
ss.

3 Attempts
==========

Three stronger drivers of the sense enable were run at ss, each on a copy of
the project whose timing block differs in the two last inverters of the
sense enable alone (``signoff sim signoff/huiret.toml rw --corner ss
--samples 0``, extracted bitcell and slice).

===========================  ======  ==========  ========  ========
last two inverters (wn/wp)   errors  access_ns   idd_ua    split_mv
===========================  ======  ==========  ========  ========
1.2/1.6 and 1/8 (as built)   0       4.168       270.6     118.7
2.4/3.2 and 2/16             16      2.522       296.0     115.3
3.6/4.8 and 3/24             8       3.955       282.7     119.6
4.8/6.4 and 4/32             7       3.726       281.2     122.7
===========================  ======  ==========  ========  ========

A faster sense enable fires the latch while both bitlines are still falling
together at a low common mode, and 7 to 16 bits then read wrong. None of the
three was kept. The figure is set by the slice's wiring, so what remains is
to draw the slice compact, at the column pitch of two bitcells (10.68 um),
with short lp, ln, inp and inn routes, and to budget the sense enable's
driver for the drawn load. Until then the macro's configuration simulates
the schematic slice with the extracted bitcell, and the pending list keeps
the drawn slice open.

4 Other corners
===============

The same macro with the drawn slice as built was run at the other corners
(``signoff sim signoff/huiret.toml rw --corner C --samples 0``, one run a
corner), with the figures below. The read errors at sf and the supply
current at tt miss rows that the schematic slice meets.

======  ======  ==========  ========  ========
corner  errors  access_ns   idd_ua    split_mv
======  ======  ==========  ========  ========
tt      0       2.205       305.7     163.2
ss      0       4.168       270.6     118.7
ff      0       1.230       348.1     213.0
sf      3       2.922       269.1     86.32
fs      0       1.940       360.3     251.5
======  ======  ==========  ========  ========
