Spread of the trim step over corners
====================================

The trim step is budgeted from 2.6 mV at sf to 4.5 mV at fs, a ratio of
1.73. The capacitor DAC steps from 2.72 mV at sf to 6.72 mV at fs with no
mismatch (the mean step over the 31 codes), a ratio of 2.5.

The unit was sized for the sf end, where the reach must stay above 40 mV
(43.9 mV towards code 0 and 40.4 mV towards code 31 with no mismatch). At fs
the larger step is paid in residual offset. The half step keeps the residual
within half a step, 3.4 mV at fs, and the mid-code DNL adds to that against
the 5 mV limit. The budget line of the step is therefore not met at fs,
while the binding rows are judged by the trim bench at every corner.

The DAC has since moved to PMOS units in accumulation on lp and ln, where
the step grows 1.6 times from sf to fs, and the unit length is set for
2.6 mV at sf. Over 200 samples the mean step is about 2.43 mV at sf and
3.78 mV at fs, a ratio of 1.56 (schematic, offset tail runs at sf and
fs, the mean reach divided by 16). The sf step lies a little under the
budget line. The 40 mV reach above was set for the earlier slice's offset.
With the resized pairs the untrimmed rms at sf is 4.90 mV, and the least
reach of 35.86 mV still leaves a range margin of 25.59 mV.
