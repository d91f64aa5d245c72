===================================
Trim bench on the extracted slice
===================================

1 Failure
=========

Once the sense slice had its layout, every sample of the trim bench stopped
with "unknown subckt sense_trim_dac". The store run of the bench loaded the
trim store with the slice's DAC alone, instantiated by its subcircuit name,
and the extracted netlist of the slice is flat, so that subcircuit no longer
exists.

2 Fix
=====

The store run now loads the trim store with the whole slice, with the
precharge on, both mux sides off and the sense enable low. Column 0 was
later selected, as in trim mode, and the slice's output latch given a start
at a rail (note on the store run's slice). The load on the code lines is
then the drawn one, and the bench runs on the schematic and on the extracted
slice alike.
