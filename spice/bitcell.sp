* ==============================================================================
* bitcell.sp : 12T DICE bitcell
* ==============================================================================

* Stored 1 is a = c = vdd and b = d = 0. Junction areas assume a 0.34 um
* diffusion end on each side of every device, with no sharing. Nodes a and c
* are ports because a trim latch drives its code line from a, and the ready
* latch is read through a C-element of a and c.
.subckt bitcell bl blb wl a c vdd vss

* ------------------------------------------------------------------------------
* Storage ring
* ------------------------------------------------------------------------------

xpa  a  d  vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ minimum, so access wins a write at sf
xna  a  b  vss vss sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ twice access, cell ratio 2 for read
xpb  b  a  vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ minimum, so access wins a write at sf
xnb  b  c  vss vss sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ twice access, cell ratio 2 for read
xpc  c  b  vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ minimum, so access wins a write at sf
xnc  c  d  vss vss sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ twice access, cell ratio 2 for read
xpd  d  c  vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ minimum, so access wins a write at sf
xnd  d  a  vss vss sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ twice access, cell ratio 2 for read

* ------------------------------------------------------------------------------
* Access
* ------------------------------------------------------------------------------

xma  a  wl bl  vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ minimum, two paths give 3x the ss read current
xmc  c  wl bl  vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ minimum, two paths give 3x the ss read current
xmb  b  wl blb vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ minimum, two paths give 3x the ss read current
xmd  d  wl blb vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ minimum, two paths give 3x the ss read current

.ends bitcell
