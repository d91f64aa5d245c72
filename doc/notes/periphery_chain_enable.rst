Sense-enable chain waiting for its enable
=========================================

Each delay stage is a NAND2 of its input and a common enable, so that the
whole chain clears two gates after the access ends. In the first version the
first stage was also gated by that enable. The enable buffer drives every
stage, about 50 fF, and its rise took 0.6 ns at ss, so the sense enable came
1.5 ns after the far-end word line instead of 0.3 ns even with the tap at the
third stage.

The first stage is now gated by busy itself, and the enable buffer is wider,
so it is high before the second stage needs it. At ss the chain runs at
about 0.12 ns a stage from busy, and the fixed path from the tap to the sae
port is about 0.35 ns.
