Trim coverage on the model
==========================

The trim coverage record trims 10,000 amplifiers at each corner on the
real-number model (``model/huiret.sv``) with the real sequencer
(``rtl/trim_ctrl.sv``). Each trim fires eight amplifiers, so a corner takes
1,250 trims, each started from the codes that the trim before it left. The
offsets are drawn from a normal distribution with a fixed seed a corner
(numpy's default generator, seeds 1 to 5 in the order tt, ss, ff, sf, fs).
After each trim the residual is the offset plus the DAC shift of the final
code with the half step off. The record is run by ``make trim-coverage``
(Icarus, about 2 s a corner), and the figures below are those of that
command at commit f9db93c.

1 Spread and DAC
----------------

The spread and the DAC of each corner were typed into
``model/trim_coverage_corners.csv`` from the trim bench of the whole CI run
of commit b2c6ea6 (pinned to two cores, 20 mismatch samples a corner, the
extracted sense slice with the schematic trim store). The mean and sigma are
those of the 20 untrimmed offsets, which that bench resolves to 1 mV, in the
model's sign (the negative of the bench's ``untrimmed_mv``). A sigma from 20
samples is known to about 16%.

The bench prints no DAC step or reach, so both were derived from its
end-code offsets (``end_mv`` less ``untrimmed_mv`` in each ``trim.log``).
From code 16 the DAC moves 15 units up and the mid-code step plus 15 units
down. The mean shift to the end code on each side gives the two reaches
below, their difference gives the mid-code step and half their sum gives
``DAC_REACH_MV``.

=======  =========  ==========  ========  =========  ========  ========
corner   mean, mV   sigma, mV   up, mV    down, mV   step, mV  reach, mV
=======  =========  ==========  ========  =========  ========  ========
tt       1.600      4.656       28.875    31.708     2.833     30.292
ss       1.775      4.816       25.500    27.938     2.438     26.719
ff       1.750      4.723       30.438    33.583     3.146     32.010
sf       1.000      4.261       20.750    22.792     2.042     21.771
fs       3.100      5.491       35.893    39.365     3.473     37.629
=======  =========  ==========  ========  =========  ========  ========

2 Results
---------

The residual distribution at each corner is given in the table below. The
reach is the model's shift from the centre to code 31, and the reach in
sigma is that reach less the magnitude of the mean, divided by sigma.

=======  =========  ========  ==========  ===========  ===========  =======  =========  ======
corner   reach, mV  reach in  largest     residual     largest      over     outside    code 0
                    sigma     offset, mV  sigma, mV    residual,    5 mV     the reach  or 31
                                                       mV
=======  =========  ========  ==========  ===========  ===========  =======  =========  ======
tt       30.73      6.26      19.91       0.658        1.856        0        0          0
ss       27.08      5.25      19.83       0.562        1.576        0        0          0
ff       32.55      6.52      20.82       0.720        2.112        0        0          0
sf       22.09      4.95      16.29       0.462        1.340        0        0          0
fs       38.15      6.38      22.69       0.805        2.256        0        0          0
=======  =========  ========  ==========  ===========  ===========  =======  =========  ======

No amplifier of the 50,000 ends over 5 mV, none lies outside the reach and
none ends at code 0 or 31. The reach is narrowest in sigma at sf, where
4.95 sigma lie between the mean and the end of the reach.

3 Largest residual
------------------

The largest residual at every corner lies on the boundary between codes 15
and 16. The half step is half a unit, while the mid-code step is larger than
a unit at every corner, so the decision of the first trial bit sits
(step - unit) / 2 below the middle of the mid-code step. An offset just on
the code-15 side of that decision is left with a residual of up to the step
less half a unit (1.856 mV at tt, 2.11 mV at ff). Elsewhere the residual
stays within half a unit.

4 Limits of the record
----------------------

The spread is a normal distribution fitted to 20 samples. The model's DAC is
binary with an exact unit, so the DNL of the drawn DAC away from the mid
code is not in the record. The model's unit is 2 ``DAC_REACH_MV`` / 31, which
equals the measured unit only when the mid-code step equals a unit. With the
steps above the model's reach from code 16 to code 31 is 15 model units, for
example 29.32 mV at tt against the 28.875 mV measured, so the model's reach
on that side lies 0.32 to 0.54 mV above the bench's at every corner.
