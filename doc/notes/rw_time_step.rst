Time step of the whole-macro bench
==================================

The first rw run at tt did not finish within signoff's 30-minute limit. A
60 ns slice of it showed a point every 20 ps even where nothing switched:
ngspice takes the print step as the largest step when none is given, and it
lowers the truncation tolerance to 1 when XSPICE devices are present.

The transient now gives a 1 ns step limit, and the configuration restores the
usual truncation tolerance for the bridges (``xtrtol=7``). The same 60 ns
slice fell from 9,903 to 3,184 iterations. The bridges' own edges are still
timed by their breakpoints.

A relative tolerance of 1e-3 in the rw deck halved its iterations again, but
the supply ramp then stopped with "timestep too small" near 3.5 ns in three of
nine runs (tt sample 1, ss and sf). The deck keeps the configuration's 1e-4,
which passed the ramp in each of those cases, and a 1 Tohm shunt on every
node. Its time limit in the configuration is 60 minutes.

The ramp has since gone: the supply is at VDD from the start and every
storage node starts from an initial condition (the note on the initial
state). Without it the deck runs at reltol 1e-3 with no time-step failure
in any corner so far, and the profile and the attempts that set its
tolerance are in the note on where the bench's time goes.
