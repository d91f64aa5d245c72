Singular matrix in the trim bench with the DAC weight fault
===========================================================

1 Symptom
---------

The trim bench fires the sense slice once a ``tran``, and each ``tran``
starts from its own operating point. With the DAC weight fault applied to
the earlier slice (NMOS DAC units on ``sp`` and ``sn``), the run ``signoff
sim trim --corner sf --samples 3`` (earlier slice with the fault) stops at
sf sample 3 on ``Warning: singular matrix: check node
n.xsl.xsr.xq_n.nsg13_lv_nmos#GP``, which ``huiret/spice.py`` treats as
fatal. Samples 1 and 2 pass, and the failing log still prints every figure
because ngspice recovers.

The deck was rerun by hand with a marker before each ``tran`` and stdout
unbuffered. The warning belongs to the 15th firing, the first of the final
bisection (code 23, half step off, dv = -80 mV). It is printed before
``Starting dynamic gmin stepping``, so it comes from the direct Newton
attempt at the operating point. A deck cut down to this firing reproduces
it.

2 Cause
-------

The direct Newton attempt fails in every firing, with and without the fault,
and every operating point in both logs comes from dynamic gmin stepping (45
of 45 firings with the fault, 46 of 46 without). Single firings rerun with
``set ngdebug`` show that the attempt diverges to NaN (``node bl0 is nan``)
and uses all 100 iterations. In the failing firing the divergent iterate
gives KLU a zero pivot at ``sae`` in the refactorization of the fifth
iteration. The factorization from scratch returns a NaN solution, and the
sixth iteration cannot be factored at all. ngspice names the column where
KLU stopped. The internal gate of ``xq_n`` is tied to ``qb`` through the
model's gate resistance and ``qb`` is driven, so the named node is
incidental.

The swap floats or shorts nothing, because every DAC capacitor still has its
gate on ``sp`` or ``sn`` and its channel on a code line driven by an
inverter. It changes only the matrix and the code where the search stops.
The operating point of the failing firing, once reached by gmin stepping,
agrees with the unfaulted DAC to 5.5 nV. The first firing of a bisection was
run at every code from 0 to 31 on sample 3. Only code 23 of the faulted DAC
meets the zero pivot, and the unfaulted DAC meets it at no code.

3 Resolution
------------

Single-firing decks cut from sample 3 of the run above, CPU time the median
of three:

=============================  =======  ============================  =======
Change                         Warning  Direct Newton                 CPU (s)
=============================  =======  ============================  =======
none                           yes      singular at iteration 6       0.48
``.options noopiter``          no       skipped                       0.50
``.options sparse``            no       101 iterations, NaN           0.53
``rshunt=1e11``                no       101 iterations, NaN           0.55
``gmin=1e-11``                 yes      singular                      0.50
unfaulted DAC                  no       101 iterations, NaN           0.52
=============================  =======  ============================  =======

``.option noopiter`` is the bench fix. The direct attempt never converges in
this bench, so skipping it loses nothing, and any deck that fires a latch
from a fresh operating point should carry it. The sparse solver and a
different shunt only hide the warning while Newton still ends in NaN.
Undoing the swap is a change to the circuit and moves the divergent path
without curing it.

Full trim decks rerun by hand, figures in mV:

=====================  ========  =========  ====  =====  ======  =======
Deck                   Option    Untrimmed  Code  Final  End     CPU (s)
=====================  ========  =========  ====  =====  ======  =======
fault, sample 3        none      31.99      23    12.77  -34.13  18.2
fault, sample 3        noopiter  31.99      23    12.77  -34.13  16.3
unfaulted, sample 1    none      0.43       16    0.43   -40.67  17.4
unfaulted, sample 1    noopiter  0.43       16    0.43   -40.67  15.8
=====================  ========  =========  ====  =====  ======  =======

The unfaulted figures are identical because gmin stepping reaches every
operating point from the same start either way. With ``noopiter`` added to
``huiret/offset.py``, ``signoff sim trim --corner sf --samples 3`` on the
faulted copy runs through and reports ``row offset, missed on the schematic:
12.77 mV (at most 5) at sf sample 3``, the failure the fault entry expects.
The same run on the unfaulted copy with 2 samples matches the run without
the option to every printed digit.

The slice has since moved its DAC to PMOS units on ``lp`` and ``ln``, and
the fault patch moved with it. Its copy runs through all 20 samples of the
row offset_typical at tt and misses it in 9 of them, 17.23 mV worst against
5 mV (``signoff sim signoff/huiret.toml trim --corner tt --samples 20`` on
the patched copy), with no run erroring.
