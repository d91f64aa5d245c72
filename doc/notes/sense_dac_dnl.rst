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
