* ==============================================================================
* drive.sp : bench input driver, two inverters
* ==============================================================================

* Inputs come through this buffer from a PWL source with 100 ps edges, so a
* block sees a real driver of standard-cell strength and a real edge.
.subckt drive in out vdd vss
xp1 mid in  vdd vdd sg13_lv_pmos w=0.84u l=0.13u as=0.29p ad=0.29p ps=2.36u pd=2.36u
xn1 mid in  vss vss sg13_lv_nmos w=0.42u l=0.13u as=0.14p ad=0.14p ps=1.52u pd=1.52u
xp2 out mid vdd vdd sg13_lv_pmos w=1.68u l=0.13u as=0.57p ad=0.57p ps=4.04u pd=4.04u
xn2 out mid vss vss sg13_lv_nmos w=0.84u l=0.13u as=0.29p ad=0.29p ps=2.36u pd=2.36u
.ends drive
