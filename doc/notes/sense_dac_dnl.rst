Mid-code DNL of the trim DAC
============================

The MSB of the trim DAC was first one device of 16 fingers on each side. In
the first 20-sample run at tt one sample ended one code below the best,
with 4.73 mV left after trim, because its step across the mid code was
7.1 mV against a mean of 4.7 mV. The kit draws its 2 nm length mismatch once
a device, so one large device carries the whole of it into the mid-code
step. Bits 3 and 4 are now built of 4-finger devices, and the tt runs since
have left at most 2.62 mV. Whether the length mismatch was the whole cause
was not separated.

The mid-code step still reaches about 1.4 mean steps in one sample at ff
(sample 1, 4.18 mV left) and one at fs (sample 14, 4.41 mV left). The cause
of the remaining spread was not separated. The half step keeps the residual
under the 5 mV limit in every run so far, with little to spare at the fast
corners.

The figures above are of the earlier slice. The DAC now sits on lp and
ln, and bits 3 and 4 are still split into 4-finger devices. Its code lines are driven by inverters three times wider
than needed to hold a line, because a line that bounces when lp and ln fall
feeds the next inverter and couples ln back onto lp. The step across the mid
code was 1.3 mean steps with inverters of one times that width and 1.15 with
three times (schematic, run not recorded). Over 200 samples the residual
after trim is at most 3.40 mV at sf and 3.48 mV at fs (schematic, offset
tail runs at sf and fs).
