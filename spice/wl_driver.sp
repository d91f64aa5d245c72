* ==============================================================================
* wl_driver.sp : word-line buffer, two inverters
* ==============================================================================

.subckt wl_driver in wl vdd vss

* First stage. Its PMOS is on in standby and leaks only through its gate, so
* it is wide enough for a quick word-line fall.
xp1 mid in  vdd vdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u  pd=3.08u
xn1 mid in  vss vss sg13_lv_nmos w=1u   l=0.13u as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u

* Output stage. The PMOS is at 0.2u because it is off in standby in all 16
* drivers, and at 0.2u it leaks a fifth of what it does at 0.13u.
xp2 wl  mid vdd vdd sg13_lv_pmos w=4.5u l=0.2u  as=1.53p  ad=1.53p  ps=9.68u  pd=9.68u
xn2 wl  mid vss vss sg13_lv_nmos w=1.8u l=0.13u as=0.612p ad=0.612p ps=4.28u  pd=4.28u

.ends wl_driver
