Write enable released before the word line closed
=================================================

The write enable was first released one chain stage after the word-line
enable fell, and the testbench checked only that order at the timing
block's ports. The far end of the word line falls about 0.5 ns after wle at
ss (row NOR, word-line driver and wire), so wen fell while the word line
was still open, by 0.01 ns at ff to 0.07 ns at ss even after the release
was moved to two stages. A cell whose bitline is released with its word
line open can lose a write that has not yet latched.

The testbench now compares wen with the far-end word line of the written
row, and fails where wen falls first. The release is four stages after the
word line's tap (c14), and the access ends at c15.
