* ==============================================================================
* sense_slice.sp : precharge, read mux, trimmed StrongARM, SR latch
* ==============================================================================

* ------------------------------------------------------------------------------
* Precharge, equalize and read mux of one column
* ------------------------------------------------------------------------------

* The mux is two devices a side, because the kit draws its 2 nm length
* mismatch once a device and the kickback of the input pair turns the mux
* resistance mismatch into offset.
.subckt sense_column bl blb pre_n sel_n inp inn vdd vss
xpre_bl  bl  pre_n vdd vdd sg13_lv_pmos w=1.0u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ bitline of 16 cells and its wire
xpre_blb blb pre_n vdd vdd sg13_lv_pmos w=1.0u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ bitline of 16 cells and its wire
xeq      bl  pre_n blb vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ removes the remaining split only
xmux_p0  bl  sel_n inp vdd sg13_lv_pmos w=1.0u l=0.26u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ 2 um by 0.26 um a side, 0.5 mV of offset
xmux_p1  bl  sel_n inp vdd sg13_lv_pmos w=1.0u l=0.26u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ 2 um by 0.26 um a side, 0.5 mV of offset
xmux_n0  blb sel_n inn vdd sg13_lv_pmos w=1.0u l=0.26u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ 2 um by 0.26 um a side, 0.5 mV of offset
xmux_n1  blb sel_n inn vdd sg13_lv_pmos w=1.0u l=0.26u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ 2 um by 0.26 um a side, 0.5 mV of offset
.ends sense_column

* ------------------------------------------------------------------------------
* Trim DAC
* ------------------------------------------------------------------------------

* Each unit is a PMOS capacitor from a latch output (gate) to a code line
* (source, drain and well). While its line is low the gate sits above the
* well and the unit is in accumulation, a load that stays flat down to 0 V,
* so it does not fade at sf as an inverted NMOS on sp or sn did when sp
* neared its threshold. While its line is high the unit is depleted and
* nearly off. A set bit loads ln and a clear bit loads lp, so the total load
* never changes with the code and a higher code makes q = 1 more likely. One
* unit is half a step. On lp and ln the step grows 1.6 times from sf to fs,
* against 2.5 times on sp and sn. Each code line and its units sit in a well
* of their own.
.subckt sense_trim_dac lp ln t0 t1 t2 t3 t4 half vdd vss

* Code lines, scaled with the units on each line. Each line is three times
* the width that would only hold it, because a line that bounces when lp and
* ln fall feeds the next inverter and couples ln back onto lp; at one times
* the step across the mid code was 1.3 mean steps, at three times 1.15.
* PMOS long for leakage.
xi0n_p t0_n   t0     vdd vdd sg13_lv_pmos w=0.9u l=0.2u as=0.306p ad=0.306p ps=2.48u pd=2.48u
xi0n_n t0_n   t0     vss vss sg13_lv_nmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u
xi0p_p t0_p   t0_n   vdd vdd sg13_lv_pmos w=0.9u l=0.2u as=0.306p ad=0.306p ps=2.48u pd=2.48u
xi0p_n t0_p   t0_n   vss vss sg13_lv_nmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u
xi1n_p t1_n   t1     vdd vdd sg13_lv_pmos w=0.9u l=0.2u as=0.306p ad=0.306p ps=2.48u pd=2.48u
xi1n_n t1_n   t1     vss vss sg13_lv_nmos w=0.9u l=0.13u as=0.306p ad=0.306p ps=2.48u pd=2.48u
xi1p_p t1_p   t1_n   vdd vdd sg13_lv_pmos w=0.9u l=0.2u as=0.306p ad=0.306p ps=2.48u pd=2.48u
xi1p_n t1_p   t1_n   vss vss sg13_lv_nmos w=0.9u l=0.13u as=0.306p ad=0.306p ps=2.48u pd=2.48u
xi2n_p t2_n   t2     vdd vdd sg13_lv_pmos w=1.8u l=0.2u as=0.612p ad=0.612p ps=4.28u pd=4.28u
xi2n_n t2_n   t2     vss vss sg13_lv_nmos w=1.8u l=0.13u as=0.612p ad=0.612p ps=4.28u pd=4.28u
xi2p_p t2_p   t2_n   vdd vdd sg13_lv_pmos w=1.8u l=0.2u as=0.612p ad=0.612p ps=4.28u pd=4.28u
xi2p_n t2_p   t2_n   vss vss sg13_lv_nmos w=1.8u l=0.13u as=0.612p ad=0.612p ps=4.28u pd=4.28u
xi3n_p t3_n   t3     vdd vdd sg13_lv_pmos w=3.6u l=0.2u as=1.22p ad=1.22p ps=7.88u pd=7.88u
xi3n_n t3_n   t3     vss vss sg13_lv_nmos w=3.6u l=0.13u as=1.22p ad=1.22p ps=7.88u pd=7.88u
xi3p_p t3_p   t3_n   vdd vdd sg13_lv_pmos w=3.6u l=0.2u as=1.22p ad=1.22p ps=7.88u pd=7.88u
xi3p_n t3_p   t3_n   vss vss sg13_lv_nmos w=3.6u l=0.13u as=1.22p ad=1.22p ps=7.88u pd=7.88u
xi4n_p t4_n   t4     vdd vdd sg13_lv_pmos w=7.2u l=0.2u as=2.45p ad=2.45p ps=15.1u pd=15.1u
xi4n_n t4_n   t4     vss vss sg13_lv_nmos w=7.2u l=0.13u as=2.45p ad=2.45p ps=15.1u pd=15.1u
xi4p_p t4_p   t4_n   vdd vdd sg13_lv_pmos w=7.2u l=0.2u as=2.45p ad=2.45p ps=15.1u pd=15.1u
xi4p_n t4_p   t4_n   vss vss sg13_lv_nmos w=7.2u l=0.13u as=2.45p ad=2.45p ps=15.1u pd=15.1u
xihn_p half_n half   vdd vdd sg13_lv_pmos w=0.9u l=0.2u as=0.306p ad=0.306p ps=2.48u pd=2.48u
xihn_n half_n half   vss vss sg13_lv_nmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u
xiz_p  zero   vdd    vdd vdd sg13_lv_pmos w=0.9u l=0.2u as=0.306p ad=0.306p ps=2.48u pd=2.48u
xiz_n  zero   vdd    vss vss sg13_lv_nmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u
xio_p  one    zero   vdd vdd sg13_lv_pmos w=0.9u l=0.2u as=0.306p ad=0.306p ps=2.48u pd=2.48u
xio_n  one    zero   vss vss sg13_lv_nmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u

* On ln while the bit is set. Every finger is one 0.15 um by 0.26 um unit, L
* set for 2.6 mV a step at sf. Bits 3 and 4 are split into devices of 4
* fingers because the length mismatch is drawn once a device, so a single
* 16-finger MSB would carry its whole error into the mid-code step.
xn0    t0_n   ln t0_n   t0_n sg13_lv_pmos w=0.15u ng=1  l=0.26u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xn1    t1_n   ln t1_n   t1_n sg13_lv_pmos w=0.3u  ng=2  l=0.26u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xn2    t2_n   ln t2_n   t2_n sg13_lv_pmos w=0.6u  ng=4  l=0.26u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xn3a   t3_n   ln t3_n   t3_n sg13_lv_pmos w=0.6u  ng=4  l=0.26u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xn3b   t3_n   ln t3_n   t3_n sg13_lv_pmos w=0.6u  ng=4  l=0.26u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xn4a   t4_n   ln t4_n   t4_n sg13_lv_pmos w=0.6u  ng=4  l=0.26u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xn4b   t4_n   ln t4_n   t4_n sg13_lv_pmos w=0.6u  ng=4  l=0.26u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xn4c   t4_n   ln t4_n   t4_n sg13_lv_pmos w=0.6u  ng=4  l=0.26u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xn4d   t4_n   ln t4_n   t4_n sg13_lv_pmos w=0.6u  ng=4  l=0.26u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* on lp while the bit is clear
xp0    t0_p   lp t0_p   t0_p sg13_lv_pmos w=0.15u ng=1  l=0.26u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xp1    t1_p   lp t1_p   t1_p sg13_lv_pmos w=0.3u  ng=2  l=0.26u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xp2    t2_p   lp t2_p   t2_p sg13_lv_pmos w=0.6u  ng=4  l=0.26u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xp3a   t3_p   lp t3_p   t3_p sg13_lv_pmos w=0.6u  ng=4  l=0.26u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xp3b   t3_p   lp t3_p   t3_p sg13_lv_pmos w=0.6u  ng=4  l=0.26u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xp4a   t4_p   lp t4_p   t4_p sg13_lv_pmos w=0.6u  ng=4  l=0.26u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xp4b   t4_p   lp t4_p   t4_p sg13_lv_pmos w=0.6u  ng=4  l=0.26u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xp4c   t4_p   lp t4_p   t4_p sg13_lv_pmos w=0.6u  ng=4  l=0.26u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xp4d   t4_p   lp t4_p   t4_p sg13_lv_pmos w=0.6u  ng=4  l=0.26u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* offset-binary centre and half step, one unit each on lp
xfix   zero   lp zero   zero   sg13_lv_pmos w=0.15u ng=1  l=0.26u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xhalf  half_n lp half_n half_n sg13_lv_pmos w=0.15u ng=1  l=0.26u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* two units held off on ln, so both nodes carry 17 off units at code 16
xbal0  one    ln one    one    sg13_lv_pmos w=0.15u ng=1  l=0.26u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xbal1  one    ln one    one    sg13_lv_pmos w=0.15u ng=1  l=0.26u as=0.051p ad=0.051p ps=0.98u pd=0.98u
.ends sense_trim_dac

* ------------------------------------------------------------------------------
* StrongARM latch
* ------------------------------------------------------------------------------

* lp falls when inp is above inn, ln when inn is above inp. The latch pair
* passes on its own mismatch at about 1.2 times the input pair's gain, so it
* gets the most area. Pairs are four devices a side for a cross-quad, which
* also averages the length mismatch drawn once a device.
.subckt sense_strongarm inp inn sae lp ln sp sn tail vdd vss

* input pair, 8 um by 0.3 um a side
xin_p0  sp  inp tail vss sg13_lv_nmos w=2.0u l=0.3u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xin_p1  sp  inp tail vss sg13_lv_nmos w=2.0u l=0.3u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xin_p2  sp  inp tail vss sg13_lv_nmos w=2.0u l=0.3u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xin_p3  sp  inp tail vss sg13_lv_nmos w=2.0u l=0.3u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xin_n0  sn  inn tail vss sg13_lv_nmos w=2.0u l=0.3u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xin_n1  sn  inn tail vss sg13_lv_nmos w=2.0u l=0.3u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xin_n2  sn  inn tail vss sg13_lv_nmos w=2.0u l=0.3u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xin_n3  sn  inn tail vss sg13_lv_nmos w=2.0u l=0.3u as=0.68p ad=0.68p ps=4.68u pd=4.68u

xtail   tail sae vss vss sg13_lv_nmos w=9.0u l=0.13u as=3.06p ad=3.06p ps=18.68u pd=18.68u  $ 9 um for the resolve at ss

* NMOS latch pair, 8 um by 0.3 um a side
xlat_np0 lp ln sp vss sg13_lv_nmos w=2.0u l=0.3u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xlat_np1 lp ln sp vss sg13_lv_nmos w=2.0u l=0.3u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xlat_np2 lp ln sp vss sg13_lv_nmos w=2.0u l=0.3u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xlat_np3 lp ln sp vss sg13_lv_nmos w=2.0u l=0.3u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xlat_nn0 ln lp sn vss sg13_lv_nmos w=2.0u l=0.3u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xlat_nn1 ln lp sn vss sg13_lv_nmos w=2.0u l=0.3u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xlat_nn2 ln lp sn vss sg13_lv_nmos w=2.0u l=0.3u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xlat_nn3 ln lp sn vss sg13_lv_nmos w=2.0u l=0.3u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* PMOS latch pair, light because it slows the sag of lp and ln, 0.2 um long
* against the length mismatch
xlat_pp0 lp ln vdd vdd sg13_lv_pmos w=0.8u l=0.2u as=0.27p ad=0.27p ps=2.28u pd=2.28u
xlat_pp1 lp ln vdd vdd sg13_lv_pmos w=0.8u l=0.2u as=0.27p ad=0.27p ps=2.28u pd=2.28u
xlat_pn0 ln lp vdd vdd sg13_lv_pmos w=0.8u l=0.2u as=0.27p ad=0.27p ps=2.28u pd=2.28u
xlat_pn1 ln lp vdd vdd sg13_lv_pmos w=0.8u l=0.2u as=0.27p ad=0.27p ps=2.28u pd=2.28u

* reset of all four internal nodes, small to keep lp and ln light
xrst_lp lp sae vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrst_ln ln sae vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrst_sp sp sae vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrst_sn sn sae vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends sense_strongarm

* ------------------------------------------------------------------------------
* Output SR latch
* ------------------------------------------------------------------------------

* lp and ln each see one inverter, whose input load is the same whatever q
* holds. A set or reset PMOS straight on lp and ln loaded the falling side by
* its Miller charge only when q was about to change, which moved the offset
* by 7 mV with the previous decision.
.subckt sense_sr_latch lp ln q qb vdd vss

* Detect inverters, threshold above half supply to catch the falling side
* early. Both sides sag to about 40% of VDD before they part, so the losing
* side's inverter fires too and pulls q toward the other value until its side
* recovers. A driver that waits for the other side to recover removed that
* dip but took 0.77 ns at ss.
xbp_p  lp_b  lp    vdd vdd sg13_lv_pmos w=1.2u l=0.13u as=0.41p ad=0.41p ps=3.08u pd=3.08u
xbp_n  lp_b  lp    vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.10p ad=0.10p ps=1.28u pd=1.28u
xbn_p  ln_b  ln    vdd vdd sg13_lv_pmos w=1.2u l=0.13u as=0.41p ad=0.41p ps=3.08u pd=3.08u
xbn_n  ln_b  ln    vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.10p ad=0.10p ps=1.28u pd=1.28u

* second inverters for the set and reset PMOS
xdp_p  lp_d  lp_b  vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xdp_n  lp_d  lp_b  vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.20p ad=0.20p ps=1.88u pd=1.88u
xdn_p  ln_d  ln_b  vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xdn_n  ln_d  ln_b  vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.20p ad=0.20p ps=1.88u pd=1.88u

* q up through lp_d, down through ln_b; qb the mirror; both for 5 fF and a buffer
xset   q   lp_d vdd vdd sg13_lv_pmos w=2.0u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xclr   q   ln_b vss vss sg13_lv_nmos w=1.0u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrst   qb  ln_d vdd vdd sg13_lv_pmos w=2.0u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrclr  qb  lp_b vss vss sg13_lv_nmos w=1.0u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* keeper, weak and long so that set and reset never fight it
xq_n   q   qb vss vss sg13_lv_nmos w=0.15u l=0.3u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xq_p   q   qb vdd vdd sg13_lv_pmos w=0.15u l=0.3u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xqb_n  qb  q  vss vss sg13_lv_nmos w=0.15u l=0.3u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xqb_p  qb  q  vdd vdd sg13_lv_pmos w=0.15u l=0.3u as=0.051p ad=0.051p ps=0.98u pd=0.98u
.ends sense_sr_latch

* ------------------------------------------------------------------------------
* Slice
* ------------------------------------------------------------------------------

.subckt sense_slice bl0 blb0 bl1 blb1 pre_n sel0_n sel1_n sae t0 t1 t2 t3 t4 half q vdd vss
xcol0  bl0 blb0 pre_n sel0_n inp inn vdd vss sense_column
xcol1  bl1 blb1 pre_n sel1_n inp inn vdd vss sense_column
xsa    inp inn sae lp ln sp sn tail vdd vss sense_strongarm
xdac   lp ln t0 t1 t2 t3 t4 half vdd vss sense_trim_dac
xsr    lp ln q qb vdd vss sense_sr_latch
.ends sense_slice
