* ==============================================================================
* sense_slice.sp : precharge, read mux, trimmed StrongARM, SR latch
* ==============================================================================

* ------------------------------------------------------------------------------
* Precharge, equalize and read mux of one column
* ------------------------------------------------------------------------------

.subckt sense_column bl blb pre_n sel_n inp inn vdd vss
* 1 um against a bitline of 16 cells and its wire
xpre_bl  bl  pre_n vdd vdd sg13_lv_pmos w=1.0u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpre_blb blb pre_n vdd vdd sg13_lv_pmos w=1.0u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* equalize only removes the remaining split, so half the precharge width
xeq      bl  pre_n blb vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* PMOS pass the common mode at VDD, 1 um because 2 um did not resolve faster
xmux_p   bl  sel_n inp vdd sg13_lv_pmos w=1.0u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmux_n   blb sel_n inn vdd sg13_lv_pmos w=1.0u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends sense_column

* ------------------------------------------------------------------------------
* Trim DAC
* ------------------------------------------------------------------------------

* Each bit is an NMOS capacitor from an integration node (gate) to a code line
* (source and drain). It is inverted, and loads its node, while its code line
* is low. A set bit loads sn and slows the - side, a clear bit loads sp, so the
* total load never changes with the code. A unit of 0.15 um by 0.17 um is half
* a step, with L set for a reach of 40 mV at sf. The fixed unit on sp cancels
* the half-unit excess of code 16, and the half unit loads sp to pull toward
* q = 0 during the search. Nothing conducts at DC.
.subckt sense_trim_dac sp sn t0 t1 t2 t3 t4 half vdd vss
* Code lines, both polarities from inverters. Both devices are scaled with
* the capacitor on their line, so every line bounces alike when sp and sn
* fall. The PMOS are long for leakage.
xi0n_p t0_n   t0     vdd vdd sg13_lv_pmos w=0.3u l=0.2u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xi0n_n t0_n   t0     vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xi0p_p t0_p   t0_n   vdd vdd sg13_lv_pmos w=0.3u l=0.2u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xi0p_n t0_p   t0_n   vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xi1n_p t1_n   t1     vdd vdd sg13_lv_pmos w=0.3u l=0.2u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xi1n_n t1_n   t1     vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xi1p_p t1_p   t1_n   vdd vdd sg13_lv_pmos w=0.3u l=0.2u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xi1p_n t1_p   t1_n   vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xi2n_p t2_n   t2     vdd vdd sg13_lv_pmos w=0.6u l=0.2u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xi2n_n t2_n   t2     vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xi2p_p t2_p   t2_n   vdd vdd sg13_lv_pmos w=0.6u l=0.2u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xi2p_n t2_p   t2_n   vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xi3n_p t3_n   t3     vdd vdd sg13_lv_pmos w=1.2u l=0.2u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xi3n_n t3_n   t3     vss vss sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xi3p_p t3_p   t3_n   vdd vdd sg13_lv_pmos w=1.2u l=0.2u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xi3p_n t3_p   t3_n   vss vss sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xi4n_p t4_n   t4     vdd vdd sg13_lv_pmos w=2.4u l=0.2u as=0.816p ad=0.816p ps=5.48u pd=5.48u
xi4n_n t4_n   t4     vss vss sg13_lv_nmos w=2.4u l=0.13u as=0.816p ad=0.816p ps=5.48u pd=5.48u
xi4p_p t4_p   t4_n   vdd vdd sg13_lv_pmos w=2.4u l=0.2u as=0.816p ad=0.816p ps=5.48u pd=5.48u
xi4p_n t4_p   t4_n   vss vss sg13_lv_nmos w=2.4u l=0.13u as=0.816p ad=0.816p ps=5.48u pd=5.48u
xihn_p half_n half   vdd vdd sg13_lv_pmos w=0.3u l=0.2u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xihn_n half_n half   vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xiz_p zero   vdd    vdd vdd sg13_lv_pmos w=0.3u l=0.2u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xiz_n zero   vdd    vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xio_p one    zero   vdd vdd sg13_lv_pmos w=0.3u l=0.2u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xio_n one    zero   vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* On sn while the bit is set. Every finger is the 0.15 um unit, so every
* finger has the same edges. Bits 3 and 4 are split into devices of 4 fingers
* because the kit's 2 nm length mismatch is drawn once a device, so a single
* 16-finger MSB would carry its whole error into the mid-code step.
xn0    t0_n   sn t0_n   vss sg13_lv_nmos w=0.15u ng=1  l=0.17u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xn1    t1_n   sn t1_n   vss sg13_lv_nmos w=0.3u  ng=2  l=0.17u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xn2    t2_n   sn t2_n   vss sg13_lv_nmos w=0.6u  ng=4  l=0.17u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xn3a   t3_n   sn t3_n   vss sg13_lv_nmos w=0.6u  ng=4  l=0.17u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xn3b   t3_n   sn t3_n   vss sg13_lv_nmos w=0.6u  ng=4  l=0.17u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xn4a   t4_n   sn t4_n   vss sg13_lv_nmos w=0.6u  ng=4  l=0.17u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xn4b   t4_n   sn t4_n   vss sg13_lv_nmos w=0.6u  ng=4  l=0.17u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xn4c   t4_n   sn t4_n   vss sg13_lv_nmos w=0.6u  ng=4  l=0.17u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xn4d   t4_n   sn t4_n   vss sg13_lv_nmos w=0.6u  ng=4  l=0.17u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* on sp while the bit is clear
xp0    t0_p   sp t0_p   vss sg13_lv_nmos w=0.15u ng=1  l=0.17u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xp1    t1_p   sp t1_p   vss sg13_lv_nmos w=0.3u  ng=2  l=0.17u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xp2    t2_p   sp t2_p   vss sg13_lv_nmos w=0.6u  ng=4  l=0.17u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xp3a   t3_p   sp t3_p   vss sg13_lv_nmos w=0.6u  ng=4  l=0.17u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xp3b   t3_p   sp t3_p   vss sg13_lv_nmos w=0.6u  ng=4  l=0.17u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xp4a   t4_p   sp t4_p   vss sg13_lv_nmos w=0.6u  ng=4  l=0.17u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xp4b   t4_p   sp t4_p   vss sg13_lv_nmos w=0.6u  ng=4  l=0.17u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xp4c   t4_p   sp t4_p   vss sg13_lv_nmos w=0.6u  ng=4  l=0.17u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xp4d   t4_p   sp t4_p   vss sg13_lv_nmos w=0.6u  ng=4  l=0.17u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* offset-binary centre and half step, one unit each on sp
xfix   zero   sp zero   vss sg13_lv_nmos w=0.15u ng=1  l=0.17u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xhalf  half_n sp half_n vss sg13_lv_nmos w=0.15u ng=1  l=0.17u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* two units held off on sn, so both nodes carry 17 off units at code 16
xbal0  one    sn one    vss sg13_lv_nmos w=0.15u ng=1  l=0.17u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xbal1  one    sn one    vss sg13_lv_nmos w=0.15u ng=1  l=0.17u as=0.051p ad=0.051p ps=0.98u pd=0.98u
.ends sense_trim_dac

* ------------------------------------------------------------------------------
* StrongARM latch
* ------------------------------------------------------------------------------

* lp falls when inp is above inn, ln when inn is above inp.
.subckt sense_strongarm inp inn sae lp ln sp sn tail vdd vss
* WL = 1.2 um2 gives 3.6 mV Vth sigma per device, L past 0.3 um dilutes the
* fixed 2 nm length mismatch
xin_p  sp  inp tail vss sg13_lv_nmos w=4.0u l=0.3u  as=1.36p ad=1.36p ps=8.68u pd=8.68u
xin_n  sn  inn tail vss sg13_lv_nmos w=4.0u l=0.3u  as=1.36p ad=1.36p ps=8.68u pd=8.68u
* tail of 6 um for the resolve time at ss
xtail  tail sae vss vss sg13_lv_nmos w=6.0u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u
* cross-coupled pair at minimum L for regeneration, the PMOS lighter because
* a 2 um pair was slower from 30 mV at ss
xlat_np lp ln sp vss sg13_lv_nmos w=2.0u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xlat_nn ln lp sn vss sg13_lv_nmos w=2.0u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xlat_pp lp ln vdd vdd sg13_lv_pmos w=1.0u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xlat_pn ln lp vdd vdd sg13_lv_pmos w=1.0u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* reset of all four internal nodes, small to keep lp and ln light
xrst_lp lp sae vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrst_ln ln sae vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrst_sp sp sae vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrst_sn sn sae vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends sense_strongarm

* ------------------------------------------------------------------------------
* Output SR latch
* ------------------------------------------------------------------------------

* lp and ln each drive the gate of one PMOS, off while the StrongARM is reset,
* so neither side's load depends on what q holds.
.subckt sense_sr_latch lp ln q qb vdd vss
* set and reset, sized to overpower the hold latch as soon as lp or ln falls
xset   q   lp vdd vdd sg13_lv_pmos w=3.0u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xrst   qb  ln vdd vdd sg13_lv_pmos w=3.0u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u

* hold latch, minimum size so that set and reset win at ss
xq_n   q   qb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.10p ad=0.10p ps=1.28u pd=1.28u
xq_p   q   qb vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.10p ad=0.10p ps=1.28u pd=1.28u
xqb_n  qb  q  vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.10p ad=0.10p ps=1.28u pd=1.28u
xqb_p  qb  q  vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.10p ad=0.10p ps=1.28u pd=1.28u
.ends sense_sr_latch

* ------------------------------------------------------------------------------
* Slice
* ------------------------------------------------------------------------------

.subckt sense_slice bl0 blb0 bl1 blb1 pre_n sel0_n sel1_n sae t0 t1 t2 t3 t4 half q vdd vss
xcol0  bl0 blb0 pre_n sel0_n inp inn vdd vss sense_column
xcol1  bl1 blb1 pre_n sel1_n inp inn vdd vss sense_column
xsa    inp inn sae lp ln sp sn tail vdd vss sense_strongarm
xdac   sp sn t0 t1 t2 t3 t4 half vdd vss sense_trim_dac
xsr    lp ln q qb vdd vss sense_sr_latch
.ends sense_slice
