Cosimulated controller
======================

The trim sequencer runs in Icarus inside ngspice through d_cosim, behind the
wrapper ``trim_ctrl_cosim``. d_cosim joins the ports in declaration order and
lists each vector MSB first, so the SPICE instance names q7 first and clk
last on the input side, and done first and tw0 last on the output side.

1 Vectors
---------

The wrapper has one input and one output vector, with the bits below.

==========  ========  =================
vector      bits      signal
==========  ========  =================
in          0         clk
in          1         rst_n
in          9 to 2    q[7:0]
out         4 to 0    tw[4:0]
out         12 to 5   td[7:0]
out         13        fire
out         14        done
==========  ========  =================

2 Trim store log
----------------

The wrapper also keeps a model of the trim store, written as the controller
writes it. On each rising clk edge where tw[k] is high, bit k of slice s
takes td[s], with the values from before the edge, which are those that the
latch holds when its write line falls. Every bit starts unknown. When done
rises, the wrapper writes ``trim_codes.txt`` in the working directory, one
line a slice (``slice S code C``, C in decimal, or ``x`` where any bit is
unknown) and then ``done_cycle N``, the number of rising clk edges from the
reset release to done. The rw bench compares every trim latch with this
log. The log is written again after each later reset.

3 Faults met
------------

With one 43-bit output vector, no output reached ngspice, and a vector that
held any of bits 11 to 31 high stalled the transient (40 ns of a 172-device
deck did not finish in 100 s), while a 32-bit output with the same content
passed. No port of the wrapper is wider than 32 bits.

Compiling with ``-s trim_ctrl_cosim``, or adding a second root module such
as a monitor, left d_cosim with no ports (``mismatched XSPICE/co-simulator
input counts: 10/0``) or stopped ngspice in ``vpi_scan``. The image is
compiled with the wrapper as its only root and without ``-s``, so the trim
store log lives inside the wrapper.

The wrapper's ports are declared as ``wire``; the controller behind it keeps
SystemVerilog types.
