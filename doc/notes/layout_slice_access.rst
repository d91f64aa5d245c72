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

5 Fix
=====

The slice was rearranged in two ways, at the same outline.

- The rows were reordered so that the SR latch sits between the DAC and
  the latch pair, and the input pair next to the mux. The lp and ln spines
  now span the DAC, the SR latch and the latch pair only, and the inp and
  inn spines three rows instead of six.
- The Metal3 spines of lp and ln had run side by side at the slice axis,
  0.28 um apart, and coupled 19.3 fF, which the latch sees twice because
  the two nodes move apart. The vss spines now take the axis and shield
  them, with an empty place on each side of lp and ln, and the sense
  enable has an empty place between itself and vdd.

The table below compares the wiring of one slice before and after (one
extraction each, ``signoff extract signoff/core.toml sense_slice``,
capacitance only).

========  ===========  ==========  ========================
net       before, fF   after, fF   of which to the partner
========  ===========  ==========  ========================
lp, ln    52.6, 52.9   32.7, 33.2  19.3 before, 5.2 after
inp, inn  24.8, 24.7   14.3, 14.4  4.3 before, 4.3 after
sae       21.9         16.2
all nets  580.4        414.0
========  ===========  ==========  ========================

A free track between lp and ln in every channel halved their coupling once
more, but moved the untrimmed offset of the slice without mismatch from
2.15 mV to 6.21 mV (``signoff sim signoff/core.toml trim --corner tt``), so
it was not kept.

The macro with the extracted bitcell and the rearranged slice was then run
at each corner (``signoff sim signoff/huiret.toml rw --corner C --samples
0``, one run a corner, extracted bitcell and slice). Every row is met.

======  ======  ==========  ========  ========  =========
corner  errors  access_ns   idd_ua    split_mv  codes
======  ======  ==========  ========  ========  =========
tt      0       1.544       290.1     177.0     all 16
ss      0       2.468       268.1     136.9     all 15
ff      0       1.024       329.1     236.5     all 16
sf      0       1.923       269.0     109.3     all 15
fs      0       1.384       350.1     264.5     all 15
======  ======  ==========  ========  ========  =========

The read access at ss is 2.468 ns, within the stretch of 2.5 ns, against
1.954 ns on the schematic slice. The supply current at tt is 290.1 uA
against the limit of 300 uA, 54.9 uA above the schematic slice. The rise
is the charge of the slice's wiring on the nets that swing at every read
(lp, ln, sp, sn, tail, sae and the SR latch's four inner nodes), which the
schematic carries no estimate for. Their wiring sums to 156 fF a slice in
the extraction, which would draw 75 uA for eight slices at 1.2 V if every
net swung fully at each read, one read in two cycles of 10 ns. The supply
current is limited at tt alone, so the figures at ff and fs are reported
only.
