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
