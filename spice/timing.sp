* ==============================================================================
* timing.sp : input registers, access pulse and trim-mode control
* ==============================================================================

* Logic PMOS use l = 0.18u because the kit's lv PMOS leaks 4x less there than
* at 0.13u. NMOS stay at 0.13u, where this kit's lv NMOS leaks least (the
* leakage rises with length). An on NMOS leaks about as much through its
* gate as an off one does from drain to source, so widths are kept small
* wherever the edge is not on the access path.

* ------------------------------------------------------------------------------
* Gates
* ------------------------------------------------------------------------------

.subckt timing_inv in out vdd vss params: wn=0.25u wp=0.5u lp=0.18u
xp out in vdd vdd sg13_lv_pmos w={wp} l={lp} as={wp*0.34u} ad={wp*0.34u} ps={2*wp+0.68u} pd={2*wp+0.68u}
xn out in vss vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*wn+0.68u} pd={2*wn+0.68u}
.ends timing_inv

.subckt timing_nand2 a b out vdd vss params: wn=0.5u wp=0.4u lp=0.18u
xpa out a  vdd vdd sg13_lv_pmos w={wp} l={lp} as={wp*0.34u} ad={wp*0.34u} ps={2*wp+0.68u} pd={2*wp+0.68u}
xpb out b  vdd vdd sg13_lv_pmos w={wp} l={lp} as={wp*0.34u} ad={wp*0.34u} ps={2*wp+0.68u} pd={2*wp+0.68u}
xna out a  mid vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*wn+0.68u} pd={2*wn+0.68u}
xnb mid b  vss vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*wn+0.68u} pd={2*wn+0.68u}
.ends timing_nand2

.subckt timing_nand3 a b c out vdd vss params: wn=0.9u wp=0.6u lp=0.18u
xpa out a  vdd vdd sg13_lv_pmos w={wp} l={lp} as={wp*0.34u} ad={wp*0.34u} ps={2*wp+0.68u} pd={2*wp+0.68u}
xpb out b  vdd vdd sg13_lv_pmos w={wp} l={lp} as={wp*0.34u} ad={wp*0.34u} ps={2*wp+0.68u} pd={2*wp+0.68u}
xpc out c  vdd vdd sg13_lv_pmos w={wp} l={lp} as={wp*0.34u} ad={wp*0.34u} ps={2*wp+0.68u} pd={2*wp+0.68u}
xna out a  m1  vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*wn+0.68u} pd={2*wn+0.68u}
xnb m1  b  m2  vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*wn+0.68u} pd={2*wn+0.68u}
xnc m2  c  vss vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*wn+0.68u} pd={2*wn+0.68u}
.ends timing_nand3

.subckt timing_nor2 a b out vdd vss params: wn=0.3u wp=1.2u lp=0.18u
xpa mid a  vdd vdd sg13_lv_pmos w={wp} l={lp} as={wp*0.34u} ad={wp*0.34u} ps={2*wp+0.68u} pd={2*wp+0.68u}
xpb out b  mid vdd sg13_lv_pmos w={wp} l={lp} as={wp*0.34u} ad={wp*0.34u} ps={2*wp+0.68u} pd={2*wp+0.68u}
xna out a  vss vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*wn+0.68u} pd={2*wn+0.68u}
xnb out b  vss vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*wn+0.68u} pd={2*wn+0.68u}
.ends timing_nor2

* pass gate: NMOS on while n is high, PMOS on while p is low
.subckt timing_pass a b n p vdd vss params: wn=0.2u wp=0.3u
xp a p b vdd sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*wp+0.68u} pd={2*wp+0.68u}
xn a n b vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*wn+0.68u} pd={2*wn+0.68u}
.ends timing_pass

* ------------------------------------------------------------------------------
* Register
* ------------------------------------------------------------------------------

* Master-slave, captures d as ck rises. rn low forces q low in either clock
* phase, and with ck high it also clears the master through its feedback, so a
* reset that ends while ck is high leaves nothing to reappear. A falling-edge
* register is this cell with ck and ckb swapped.
.subckt timing_dff d q ck ckb rn vdd vss params: lq=0.2u wq=0.4u ws=0.2u
xmaster_in  d      master ckb ck  vdd vss timing_pass
xmaster     master rn     mout    vdd vss timing_nand2 wn={2*ws} wp={2*ws} lp={lq}
xmaster_fb  mout   mback          vdd vss timing_inv   wn=0.2u wp=0.3u
xmaster_hld mback  master ck  ckb vdd vss timing_pass
xslave_in   mout   slave  ck  ckb vdd vss timing_pass wn={ws} wp={1.5*ws}
xslave      slave  q              vdd vss timing_inv   wn={wq} wp={2*wq} lp={lq}
xslave_fb   q      rn     sback   vdd vss timing_nand2 wn=0.3u wp=0.3u
xslave_hld  sback  slave  ckb ck  vdd vss timing_pass
.ends timing_dff

* ------------------------------------------------------------------------------
* Delay stage
* ------------------------------------------------------------------------------

* Two gates of delay. Every stage clears at once when enable falls, so the
* chain is empty two gates after the access ends. The first stage is enabled
* by busy itself so that it does not wait for the enable buffer.
.subckt timing_stage in out enable vdd vss
xnand in  enable mid vdd vss timing_nand2 wn=0.5u wp=0.3u
xinv  mid out        vdd vss timing_inv   wn=0.2u wp=1u
.ends timing_stage

* ------------------------------------------------------------------------------
* Ready latch and the controller gates that it closes
* ------------------------------------------------------------------------------

.subckt timing_guard rn done tw0 tw1 tw2 tw3 tw4 twg0 twg1 twg2 twg3 twg4 rdy rdy_n half vdd vss

* One DICE cell, cleared while rst_n is low and set once by done. Its data
* pair is done gated by rn, so the clear never depends on the controller and
* the data stays low while the word line falls at the reset release.
* The data drivers are 1 um NMOS, as strong as a write driver of the array,
* because the cell is written like a bitcell against its own feedback.
xrl_blb  done   rn     rl_blb vdd vss timing_nand2 wn=1u wp=1.5u lp=0.13u
xrl_bl   rl_blb rl_bl         vdd vss timing_inv   wn=1u wp=2u lp=0.13u
xrl_g    done   rdy_n  done_g_n vdd vss timing_nand2
xrl_wl   rn     done_g_n rl_wl vdd vss timing_nand2 wn=0.5u wp=0.8u
xready   rl_bl  rl_blb rl_wl  ready_a ready_c vdd vss bitcell

* C-element of the same-value nodes a and c, so a strike on one of them
* never reaches the sampler. The keeper is long to lose against either stack.
* The pull-up PMOS are 1 um because at 0.3 um the stack barely beat the keeper
* at ss, 1.08 V, -40 C and lifted ce_n 9 ns after the clear. At 1 um both
* edges take about 0.1 ns there, and one input alone still opens no stack.
xce_pa   ce_m   ready_a vdd   vdd sg13_lv_pmos w=1u   l=0.18u as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
xce_pc   ce_n   ready_c ce_m  vdd sg13_lv_pmos w=1u   l=0.18u as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
xce_nc   ce_n   ready_c ce_s  vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xce_na   ce_s   ready_a vss   vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xce_out  ce_n   rdy           vdd vss timing_inv
xce_kp   ce_n   rdy    vdd    vdd sg13_lv_pmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xce_kn   ce_n   rdy    vss    vss sg13_lv_nmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xrdy_n   rdy    rdy_n         vdd vss timing_inv

* Each trim write line drives 8 trim latches (32 access gates) and its wire.
xtw0_n   tw0    rdy_n  tw0_n  vdd vss timing_nand2
xtw0     tw0_n  twg0          vdd vss timing_inv   wn=0.6u wp=1.2u
xtw1_n   tw1    rdy_n  tw1_n  vdd vss timing_nand2
xtw1     tw1_n  twg1          vdd vss timing_inv   wn=0.6u wp=1.2u
xtw2_n   tw2    rdy_n  tw2_n  vdd vss timing_nand2
xtw2     tw2_n  twg2          vdd vss timing_inv   wn=0.6u wp=1.2u
xtw3_n   tw3    rdy_n  tw3_n  vdd vss timing_nand2
xtw3     tw3_n  twg3          vdd vss timing_inv   wn=0.6u wp=1.2u
xtw4_n   tw4    rdy_n  tw4_n  vdd vss timing_nand2
xtw4     tw4_n  twg4          vdd vss timing_inv   wn=0.6u wp=1.2u

* half step of all eight DACs, on until the ready latch is set
xhalf_b  rdy_n  half_b        vdd vss timing_inv
xhalf    half_b half          vdd vss timing_inv   wn=0.3u wp=0.6u

.ends timing_guard

* ------------------------------------------------------------------------------
* Timing block
* ------------------------------------------------------------------------------

.subckt timing clk rst_n en we a0 a1 a2 a3 a4 d0 d1 d2 d3 d4 d5 d6 d7
+ tw0 tw1 tw2 tw3 tw4 fire done
+ ra1 ra2 ra3 ra4 wle pre_n sel0_n sel1_n wen0 wen1 sae
+ twg0 twg1 twg2 twg3 twg4 half ready
+ dr0 dr1 dr2 dr3 dr4 dr5 dr6 dr7 vdd vss

* Clock and reset buffers. The register clock is held low until ready_s, so
* the registers stay still during the trim. The NAND replaces an inverter of
* 0.8 um by 1.6 um that drove xck2: its NMOS are doubled for their stack and
* each PMOS keeps the inverter's width, so xck2 sees the same edges.
* The ready sampler and the trim sense enable take a clock pair of their own
* from clk, because ck stays low until the sampler has taken ready.
xck1    clk    ready_s ck_in  vdd vss timing_nand2 wn=1.6u wp=1.6u lp=0.13u
xck2    ck_in  ck             vdd vss timing_inv   wn=1.2u wp=4u   lp=0.15u
xck3    ck     ckb            vdd vss timing_inv   wn=1.2u wp=2.4u lp=0.13u
xrst1   rst_n  rst            vdd vss timing_inv   wn=0.5u wp=1u
xrst2   rst    rn             vdd vss timing_inv   wn=1u   wp=2u
xrck1   clk    rck_b          vdd vss timing_inv
xrck2   rck_b  rck            vdd vss timing_inv

* Input registers. Those on the access path have a wider slave path and a
* faster output stage (ws, wq, lq); the data and ready registers keep the
* small low-leakage one.
xreg_we we     we_q   ck ckb rn vdd vss timing_dff lq=0.15u wq=0.6u ws=0.3u
xreg_a0 a0     a0_q   ck ckb rn vdd vss timing_dff lq=0.15u wq=0.6u ws=0.3u
xreg_a1 a1     ra1    ck ckb rn vdd vss timing_dff lq=0.15u wq=0.6u ws=0.3u
xreg_a2 a2     ra2    ck ckb rn vdd vss timing_dff lq=0.15u wq=0.6u ws=0.3u
xreg_a3 a3     ra3    ck ckb rn vdd vss timing_dff lq=0.15u wq=0.6u ws=0.3u
xreg_a4 a4     ra4    ck ckb rn vdd vss timing_dff lq=0.15u wq=0.6u ws=0.3u
xreg_d0 d0     dr0    ck ckb rn vdd vss timing_dff
xreg_d1 d1     dr1    ck ckb rn vdd vss timing_dff
xreg_d2 d2     dr2    ck ckb rn vdd vss timing_dff
xreg_d3 d3     dr3    ck ckb rn vdd vss timing_dff
xreg_d4 d4     dr4    ck ckb rn vdd vss timing_dff
xreg_d5 d5     dr5    ck ckb rn vdd vss timing_dff
xreg_d6 d6     dr6    ck ckb rn vdd vss timing_dff
xreg_d7 d7     dr7    ck ckb rn vdd vss timing_dff

* ------------------------------------------------------------------------------
* Ready and the access register
* ------------------------------------------------------------------------------

* ready latch, its C-element and the gates it closes
xguard   rn done tw0 tw1 tw2 tw3 tw4 twg0 twg1 twg2 twg3 twg4 rdy rdy_n half vdd vss timing_guard

* ready sampled on the falling edge
xreg_rdy rdy    ready_s rck_b rck rn vdd vss timing_dff
xtrim    ready_s trim         vdd vss timing_inv
xready_o ready_s ready_b      vdd vss timing_inv
xready_b ready_b ready        vdd vss timing_inv

* Access register, the en register of the block. It takes en and ready_s on
* the rising edge and is cleared by its own delay chain (finish), which ends
* every access well before the next edge.
xacc_n   en     ready_s acc_nd vdd vss timing_nand2
xacc_d   acc_nd acc_d         vdd vss timing_inv
xacc_rn  rst    finish acc_rn vdd vss timing_nor2
xreg_acc acc_d  busy   ck ckb acc_rn vdd vss timing_dff lq=0.15u wq=0.8u ws=0.4u
xbusy_c  busy   clear         vdd vss timing_inv   wn=1u   wp=2u   lp=0.13u
xbusy_e  clear  enable        vdd vss timing_inv   wn=1u   wp=4u

* ------------------------------------------------------------------------------
* Delay chain
* ------------------------------------------------------------------------------

xc01 busy c01 busy   vdd vss timing_stage
xc02 c01  c02 enable vdd vss timing_stage
xc03 c02  c03 enable vdd vss timing_stage
xc04 c03  c04 enable vdd vss timing_stage
xc05 c04  c05 enable vdd vss timing_stage
xc06 c05  c06 enable vdd vss timing_stage
xc07 c06  c07 enable vdd vss timing_stage
xc08 c07  c08 enable vdd vss timing_stage
xc09 c08  c09 enable vdd vss timing_stage
xc10 c09  c10 enable vdd vss timing_stage
xc11 c10  c11 enable vdd vss timing_stage
xc12 c11  c12 enable vdd vss timing_stage
xc13 c12  c13 enable vdd vss timing_stage
xc14 c13  c14 enable vdd vss timing_stage
xc15 c14  c15 enable vdd vss timing_stage

* read tail: the amplifier resolves before the access ends
xr1 sae_a r1 enable vdd vss timing_stage
xr2 r1    r2 enable vdd vss timing_stage
xr3 r2    r3 enable vdd vss timing_stage

* Write taps: word line off at c10, write enable off at c14, end at c15. The
* far-end word line stays high for about 1.3 ns at sf to flip the DICE cell.
* The enable waits four stages because the far end of the word line falls
* about 0.5 ns after wle at ss, and it must be closed before the bitline is
* released.

* ------------------------------------------------------------------------------
* Decode of the access
* ------------------------------------------------------------------------------

* Read, write and column decisions use c01, not busy, so that we_q and a0_q,
* which change on the same edge as busy, have settled before they are used.
xwe_b    we_q   we_b          vdd vss timing_inv
xa0_b    a0_q   a0_b          vdd vss timing_inv
xgo_r_n  c01    we_b   go_r_n vdd vss timing_nand2
xgo_r    go_r_n go_r          vdd vss timing_inv
xgo_w_n  c01    we_q   go_w_n vdd vss timing_nand2
xgo_w    go_w_n go_w          vdd vss timing_inv

* word line enable
xstop_r  we_b   sae_a  stop_r_n vdd vss timing_nand2
xstop_w  we_q   c10    stop_w_n vdd vss timing_nand2
xwle_n   busy   stop_r_n stop_w_n wle_n vdd vss timing_nand3 wn=1.2u wp=0.8u lp=0.13u
xwle     wle_n  wle           vdd vss timing_inv   wn=0.6u wp=3u   lp=0.15u

* end of access
xfin_r   we_b   r3     finish_r_n vdd vss timing_nand2
xfin_w   we_q   c15    finish_w_n vdd vss timing_nand2
xfinish  finish_r_n finish_w_n finish vdd vss timing_nand2

* Precharge off while busy, ahead of the word line, and for each trim firing.
* The amplifier's inputs stay on the bitlines while it evaluates, so where it
* balances depends on the bitlines' network, and the trim must fire on
* released bitlines as a read does (note on the trim decided away from a
* read).
xfire_t  sae_t_n fire_t       vdd vss timing_inv
xpre1    busy   fire_t pre_b  vdd vss timing_nor2  wn=0.5u wp=2.4u lp=0.13u
xpre2    pre_b  pre_n         vdd vss timing_inv   wn=1u   wp=6u   lp=0.15u

* Column select. Column 0 stays selected between accesses and in trim mode,
* and is released only by an access to column 1 or a write, so the
* amplifier's inputs rest on the precharged bitlines. Left floating between
* reads, they were lifted well above VDD by the mux's gate.
xsel0_a  go_r   a0_b   sel0_a vdd vss timing_nand2
xsel0_b  c01    sel0_a sel0_b vdd vss timing_nand2
xsel0    sel0_b sel0_n        vdd vss timing_inv   wn=1u   wp=2u
xsel1_a  go_r   a0_q   sel1_a vdd vss timing_nand2
xsel1_b  sel1_a sel1_b        vdd vss timing_inv
xsel1    sel1_b sel1_n        vdd vss timing_inv   wn=1u   wp=2u

* write enables
xwe_end  c14    we_end_b      vdd vss timing_inv
xwen0_n  go_w   a0_b   we_end_b wen0_n vdd vss timing_nand3
xwen0    wen0_n wen0          vdd vss timing_inv   wn=0.8u wp=3u
xwen1_n  go_w   a0_q   we_end_b wen1_n vdd vss timing_nand3
xwen1    wen1_n wen1          vdd vss timing_inv   wn=0.8u wp=3u

* Sense enable, from the delay chain in an access and from fire while the
* ready latch is clear. In trim mode the amplifier evaluates in the clock's
* low half and resets in its high half, so fire can stay high through the
* three firings of a bit. The trim firing waits two inverters after the
* precharge has been told to release, so the bitlines are free before the
* tail draws, as in a read.
* The chain stage on the xsae_r line sets the sense time (about 0.12 ns a
* stage at ss).
xsae_r   we_b   c03    sae_r_n vdd vss timing_nand2 wn=1u   wp=0.6u
xsae_t   rck_b  fire   rdy_n  sae_t_n vdd vss timing_nand3
xsae_td1 sae_t_n sae_t1       vdd vss timing_inv
xsae_td2 sae_t1 sae_t2_n      vdd vss timing_inv
xsae_or  sae_r_n sae_t2_n sae_a vdd vss timing_nand2 wn=0.8u wp=1.2u lp=0.13u
xsae1    sae_a  sae_b         vdd vss timing_inv   wn=1.2u wp=1.6u lp=0.15u
xsae2    sae_b  sae           vdd vss timing_inv   wn=1u   wp=8u

.ends timing
