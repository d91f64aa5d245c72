Word-line enable falling before the sense enable
================================================

The read word-line enable was first stopped by the delay-chain tap that also
starts the sense enable. The sense enable passes two more gates and a
buffer for its 40 fF load, so wle fell about 60 ps before sae rose at tt.

wle is now stopped by the node ahead of the sae buffer (``sae_a``). It falls
0.05 to 0.12 ns after sae at every corner, which the periphery timing
testbench checks, and the far-end word line falls later still.
