Source impedance of the offset bench
====================================

The first offset bench drove each bitline through about 1 kohm of rppd with
30 fF of MIM capacitor. The kickback of the input pair dips the inputs by
about 250 mV when sae rises, and the recovery runs through those parts, so
their own mismatch became part of the measured offset. Eight samples at tt
gave 15 mV rms, with little change when the input pair or the cross-coupled
devices were made larger.

The bench now drives each bitline through about 100 ohm of rsil and no added
capacitor. The same eight samples give 5.7 mV rms, which is the slice's own
offset (the systematic part at tt is about -2.6 mV).

The bench still drives each bitline through about 100 ohm of rsil, and the
figures above belong to the earlier slice. The kickback acts the same way
inside the slice through the read mux, whose resistance mismatch appears as
offset, so the mux is now two 1 um by 0.26 um PMOS a side. With the resized
pairs the untrimmed offset is 4.90 mV rms at sf over 200 samples
(schematic, offset tail run at sf).
