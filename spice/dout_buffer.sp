* ==============================================================================
* dout_buffer.sp : output buffer for a 20 fF load
* ==============================================================================

.subckt dout_buffer in out vdd vss

* The first stage is small because its input is the sense slice's latch node.
xp1 mid in  vdd vdd sg13_lv_pmos w=0.6u l=0.18u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xn1 mid in  vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* output stage
xp2 out mid vdd vdd sg13_lv_pmos w=2u   l=0.18u as=0.68p  ad=0.68p  ps=4.68u pd=4.68u
xn2 out mid vss vss sg13_lv_nmos w=1u   l=0.13u as=0.34p  ad=0.34p  ps=2.68u pd=2.68u

.ends dout_buffer
