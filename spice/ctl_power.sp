* ==============================================================================
* ctl_power.sp : header switch and reset hold of the trim sequencer
* ==============================================================================

* The sequencer runs on vdd_ctl while the ready latch is clear (half high)
* and is switched off once it is set. The clamp then holds vdd_ctl at 0 V,
* because a rail left floating settles where the header's off current meets
* the sequencer's leakage, and outputs at a few hundred millivolts would draw
* crowbar current in the gates and trim stores they feed.
.subckt ctl_power half rst_n done_ctl rst_n_ctl done vdd_ctl vdd vss

* sleep
xsl_p  sleep    half     vdd     vdd sg13_lv_pmos w=1.0u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsl_n  sleep    half     vss     vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* Header, 40 um long enough for 0.1 nA/um off at ff; about 25 ohm on at ss,
* 30 mV for a 1.2 mA clock-edge peak of the sequencer.
xhead  vdd_ctl  sleep    vdd     vdd sg13_lv_pmos w=40u ng=8 l=0.2u as=8.5p ad=6.8p ps=53u pd=43u

* clamp
xclamp vdd_ctl  sleep    vss     vss sg13_lv_nmos w=1.0u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Rail detector on vdd. The sequencer's reset is held until its rail is past
* the detector's threshold, so a short reset never releases a sequencer that
* is still powering up. The weak, long NMOS puts the threshold near 0.75 VDD.
xup1_p up_n     vdd_ctl  vdd     vdd sg13_lv_pmos w=1.0u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xup1_n up_n     vdd_ctl  vss     vss sg13_lv_nmos w=0.15u l=0.6u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xup2_p up       up_n     vdd     vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xup2_n up       up_n     vss     vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* reset gate, rst_n_ctl = rst_n and up
xrg_pa rst_b    rst_n    vdd     vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xrg_pb rst_b    up       vdd     vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xrg_na rst_b    rst_n    rg_s    vss sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xrg_nb rg_s     up       vss     vss sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xro_p  rst_n_ctl rst_b   vdd     vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xro_n  rst_n_ctl rst_b   vss     vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* Isolation of done, done = done_ctl and rst_n_ctl. While the rail comes up
* the sequencer's done flip-flop drives its output up to 0.48 V (ff) before
* its reset takes hold, which must never reach the ready latch. tw, td and
* fire need none, because the mid-code write follows every power-up.
xis_pa done_b   done_ctl vdd     vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xis_pb done_b   rst_n_ctl vdd    vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xis_na done_b   done_ctl is_s    vss sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xis_nb is_s     rst_n_ctl vss    vss sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xis_p  done     done_b   vdd     vdd sg13_lv_pmos w=1.0u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xis_n  done     done_b   vss     vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends ctl_power
