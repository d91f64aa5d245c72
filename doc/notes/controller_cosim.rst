Cosimulated controller
======================

The trim controller runs in Icarus inside ngspice through d_cosim. Three
faults were met while the wrapper was brought up.

Output ports wider than 32 bits
-------------------------------

With one 43-bit output vector, no output reached ngspice, and a vector that
held any of bits 11 to 31 high stalled the transient (40 ns of a 172-device
deck did not finish in 100 s). A 32-bit output with the same content passed.
The wrapper was split into a 32-bit and an 11-bit output port, which d_cosim
joins in declaration order, each MSB first.

Root module
-----------

Compiling with ``-s trim_ctrl_cosim``, or adding a second root module such as
a monitor, left d_cosim with no ports (``mismatched XSPICE/co-simulator input
counts: 10/0``) or stopped ngspice in ``vpi_scan``. The image is compiled with
the wrapper as its only root and without ``-s``.

Port kinds
----------

The wrapper's ports are declared as ``wire``; the controller behind it keeps
SystemVerilog types.
