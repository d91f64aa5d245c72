periphery timing block: trim mode, write and read sequences
* ==============================================================================
* periphery_timing.sp : timing block with its decoder and write-driver loads
* ==============================================================================

.include $ROOT/benches/lib/drive.sp

* ------------------------------------------------------------------------------
* Estimated loads
* ------------------------------------------------------------------------------

* Word line: 64 access gates (0.15u, as in the bitcell, drain and source at
* vdd as in a lumped cell) and 60 um of Metal1 at 0.2 fF/um, in four sections.
.subckt wordline near far vdd vss
r1 near w1  12.5
r2 w1   w2  12.5
r3 w2   w3  12.5
r4 w3   far 12.5
c1 w1   vss 3f
c2 w2   vss 3f
c3 w3   vss 3f
c4 far  vss 3f
xg1 vdd w1  vdd vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u m=16
xg2 vdd w2  vdd vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u m=16
xg3 vdd w3  vdd vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u m=16
xg4 vdd far vdd vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u m=16
.ends wordline

* One column as in the sense slice: precharge PMOS (1 um), equalize PMOS
* (0.5 um) and the rest of the bitline (cells, wire, mux) as 25 fF.
.subckt column bl blb pre_n vdd vss
xpb bl  pre_n vdd vdd sg13_lv_pmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpc blb pre_n vdd vdd sg13_lv_pmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpe bl  pre_n blb vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
cb  bl  vss 25f
cc  blb vss 25f
.ends column

* One bit: write driver and its two columns.
.subckt bit d wen0 wen1 pre_n bl0 blb0 bl1 blb1 vdd vss
xwd d wen0 wen1 bl0 blb0 bl1 blb1 vdd vss write_driver
xc0 bl0 blb0 pre_n vdd vss column
xc1 bl1 blb1 pre_n vdd vss column
.ends bit

* ------------------------------------------------------------------------------
* Supply and stimulus
* ------------------------------------------------------------------------------

vdd vdd 0 {vdd}
vss vss 0 0

* clock rises at 5 ns + k x 10 ns; the inputs change at k x 10 ns
vclk  sclk 0 pwl(0 0 5n 0 5.1n {vdd} 10n {vdd} 10.1n 0 15n 0) r=5n
vrst  srst 0 pwl(0 0 12n 0 12.1n {vdd})
vrdy  srdy 0 pwl(0 0 35.15n 0 35.25n {vdd})
vfire sfir 0 pwl(0 0 25.15n 0 25.25n {vdd} 35.15n {vdd} 35.25n 0)
ven   sen  0 pwl(0 {vdd} 80n {vdd} 80.1n 0)
vwe   swe  0 pwl(0 {vdd} 50n {vdd} 50.1n 0 60n 0 60.1n {vdd} 70n {vdd} 70.1n 0)
vadr  sadr 0 pwl(0 0 40n 0 40.1n {vdd} 60n {vdd} 60.1n 0)
vdev  sdev 0 pwl(0 0 40n 0 40.1n {vdd} 60n {vdd} 60.1n 0)
vdod  sdod 0 pwl(0 0 60n 0 60.1n {vdd} 80n {vdd} 80.1n 0)

xdclk sclk clk   vdd vss drive
xdrst srst rst_n vdd vss drive
xdrdy srdy ready vdd vss drive
xdfir sfir fire  vdd vss drive
xden  sen  en    vdd vss drive
xdwe  swe  we    vdd vss drive
xda0  sadr a0    vdd vss drive
xda1  sadr a1    vdd vss drive
xda2  sadr a2    vdd vss drive
xda3  sadr a3    vdd vss drive
xda4  sadr a4    vdd vss drive
xdd0  sdev d0    vdd vss drive
xdd1  sdod d1    vdd vss drive
xdd2  sdev d2    vdd vss drive
xdd3  sdod d3    vdd vss drive
xdd4  sdev d4    vdd vss drive
xdd5  sdod d5    vdd vss drive
xdd6  sdev d6    vdd vss drive
xdd7  sdod d7    vdd vss drive

* ------------------------------------------------------------------------------
* Timing block and its loads
* ------------------------------------------------------------------------------

xdut clk rst_n en we a0 a1 a2 a3 a4 d0 d1 d2 d3 d4 d5 d6 d7 ready fire
+ ra1 ra2 ra3 ra4 wle pre_n sel0_n sel1_n wen0 wen1 sae
+ dr0 dr1 dr2 dr3 dr4 dr5 dr6 dr7 vdd vss timing

xdec ra1 ra2 ra3 ra4 wle row0 row1 row2 row3 row4 row5 row6 row7
+ row8 row9 row10 row11 row12 row13 row14 row15 vdd vss row_decoder

xwd0  row0  wl0  vdd vss wl_driver
xwd1  row1  wl1  vdd vss wl_driver
xwd2  row2  wl2  vdd vss wl_driver
xwd3  row3  wl3  vdd vss wl_driver
xwd4  row4  wl4  vdd vss wl_driver
xwd5  row5  wl5  vdd vss wl_driver
xwd6  row6  wl6  vdd vss wl_driver
xwd7  row7  wl7  vdd vss wl_driver
xwd8  row8  wl8  vdd vss wl_driver
xwd9  row9  wl9  vdd vss wl_driver
xwd10 row10 wl10 vdd vss wl_driver
xwd11 row11 wl11 vdd vss wl_driver
xwd12 row12 wl12 vdd vss wl_driver
xwd13 row13 wl13 vdd vss wl_driver
xwd14 row14 wl14 vdd vss wl_driver
xwd15 row15 wl15 vdd vss wl_driver
xwl0  wl0  far0  vdd vss wordline
xwl1  wl1  far1  vdd vss wordline
xwl2  wl2  far2  vdd vss wordline
xwl3  wl3  far3  vdd vss wordline
xwl4  wl4  far4  vdd vss wordline
xwl5  wl5  far5  vdd vss wordline
xwl6  wl6  far6  vdd vss wordline
xwl7  wl7  far7  vdd vss wordline
xwl8  wl8  far8  vdd vss wordline
xwl9  wl9  far9  vdd vss wordline
xwl10 wl10 far10 vdd vss wordline
xwl11 wl11 far11 vdd vss wordline
xwl12 wl12 far12 vdd vss wordline
xwl13 wl13 far13 vdd vss wordline
xwl14 wl14 far14 vdd vss wordline
xwl15 wl15 far15 vdd vss wordline

xb0 dr0 wen0 wen1 pre_n bl00 blb00 bl01 blb01 vdd vss bit
xb1 dr1 wen0 wen1 pre_n bl10 blb10 bl11 blb11 vdd vss bit
xb2 dr2 wen0 wen1 pre_n bl20 blb20 bl21 blb21 vdd vss bit
xb3 dr3 wen0 wen1 pre_n bl30 blb30 bl31 blb31 vdd vss bit
xb4 dr4 wen0 wen1 pre_n bl40 blb40 bl41 blb41 vdd vss bit
xb5 dr5 wen0 wen1 pre_n bl50 blb50 bl51 blb51 vdd vss bit
xb6 dr6 wen0 wen1 pre_n bl60 blb60 bl61 blb61 vdd vss bit
xb7 dr7 wen0 wen1 pre_n bl70 blb70 bl71 blb71 vdd vss bit

* mux PMOS gates, as in the sense slice (16 of 1 um on each select)
xsel0 vdd sel0_n vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u m=16
xsel1 vdd sel1_n vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u m=16

* StrongARM tails (8 of 6 um) and reset PMOS (32 of 0.5 um), as in the
* sense slice
xtail vss sae vss vss sg13_lv_nmos w=6u   l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u m=8
xrset vdd sae vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  m=32

* ------------------------------------------------------------------------------
* Run and figures
* ------------------------------------------------------------------------------

.control
save vdd clk rst_n ready fire en we wle pre_n sel0_n sel1_n wen0 wen1 sae row15 row0 wl15 far15 far0
+ ra1 dr0 xdut.we_q xdut.a0_q bl70 blb70 bl71 blb71 xdut.busy xdut.c01 xdut.c08 xdut.ready_s xdut.done i(vdd)
tran 20p 95n

* storage nodes must sit at a rail when the checks open
meas tran supply find v(vdd) at=1n
let low = 0.1*supply
let high = 0.9*supply
let half = 0.5*supply
let midrail = 0
meas tran busy_open find v(xdut.busy) at=20n
meas tran ready_open find v(xdut.ready_s) at=20n
meas tran we_open find v(xdut.we_q) at=20n
meas tran a0_open find v(xdut.a0_q) at=20n
meas tran ra1_open find v(ra1) at=20n
meas tran dr0_open find v(dr0) at=20n
foreach node busy_open ready_open we_open a0_open ra1_open dr0_open
  if ($node > low) & ($node < high)
    let midrail = midrail + 1
  end
end

* trim mode: levels while fire is high, then low
let errors = 0
meas tran pre_trim max v(pre_n) from=15n to=44n
meas tran wle_trim max v(wle) from=15n to=44n
meas tran wen0_trim max v(wen0) from=15n to=44n
meas tran wen1_trim max v(wen1) from=15n to=44n
meas tran sel0_trim max v(sel0_n) from=15n to=40n
meas tran sel1_trim min v(sel1_n) from=15n to=40n
meas tran sae_fire find v(sae) at=30n
meas tran sae_nofire find v(sae) at=38n
meas tran sae_before max v(sae) from=15n to=25n
if pre_trim > low
  let errors = errors + 1
end
if wle_trim > low
  let errors = errors + 1
end
if wen0_trim > low
  let errors = errors + 1
end
if wen1_trim > low
  let errors = errors + 1
end
if sel0_trim > low
  let errors = errors + 1
end
if sel1_trim < high
  let errors = errors + 1
end
if sae_fire < high
  let errors = errors + 1
end
if sae_nofire > low
  let errors = errors + 1
end
if sae_before > low
  let errors = errors + 1
end

* fire to sae in trim mode
meas tran t_fire when v(fire)=half rise=1
meas tran t_sae_fire when v(sae)=half rise=1
let fire_to_sae_ns = (t_sae_fire - t_fire)*1e9

* write to row 15, column 1 on the edge at 45 ns
meas tran t_clk_w when v(clk)=half rise=5
meas tran t_wle_w when v(wle)=half rise=1
meas tran t_far_w when v(far15)=half rise=1
meas tran t_far_w_off when v(far15)=half fall=1
meas tran t_wen_w when v(wen1)=half rise=1
meas tran t_wen_w_off when v(wen1)=half fall=1
meas tran t_wle_w_off when v(wle)=half fall=1
meas tran t_pre_w_on when v(pre_n)=half fall=1
meas tran t_bl_w when v(bl71)=low fall=1
let write_wl_ns = (t_far_w_off - t_far_w)*1e9
let write_wen_ns = (t_wen_w_off - t_wen_w)*1e9
let write_idle_ns = (t_pre_w_on - t_clk_w)*1e9
let write_swing_ns = (t_bl_w - t_wen_w)*1e9
if t_wle_w_off > t_wen_w_off
  let errors = errors + 1
end
if t_far_w_off > t_wen_w_off
  let errors = errors + 1
end
let wen_off_after_wl_ns = (t_wen_w_off - t_far_w_off)*1e9
if t_wen_w_off > t_pre_w_on
  let errors = errors + 1
end

* read of row 15, column 1 on the edge at 55 ns
meas tran t_clk_r when v(clk)=half rise=6
meas tran t_wle_r when v(wle)=half rise=2
meas tran t_far_r when v(far15)=half rise=2
meas tran t_sae_r when v(sae)=half rise=2
meas tran t_wle_r_off when v(wle)=half fall=2
meas tran t_sae_r_off when v(sae)=half fall=2
meas tran t_pre_r_on when v(pre_n)=half fall=2
meas tran sel1_read min v(sel1_n) from=55n to=60n
meas tran sel0_read min v(sel0_n) from=55n to=60n
meas tran wen_read max v(wen1) from=55n to=65n
meas tran t_busy_r when v(xdut.busy)=half rise=2
meas tran t_row_r when v(row15)=half rise=2
meas tran t_c01 when v(xdut.c01)=half rise=2
meas tran t_c08 when v(xdut.c08)=half rise=2
let stage_ns = (t_c08 - t_c01)*1e9/7
meas tran t_pre_r when v(pre_n)=half rise=2
let pre_off_before_wl_ns = (t_far_r - t_pre_r)*1e9
let clk_to_busy_ns = (t_busy_r - t_clk_r)*1e9
let clk_to_row_ns = (t_row_r - t_clk_r)*1e9
let clk_to_wle_ns = (t_wle_r - t_clk_r)*1e9
let clk_to_wl_ns = (t_far_r - t_clk_r)*1e9
let clk_to_sae_ns = (t_sae_r - t_clk_r)*1e9
let sae_after_wl_ns = (t_sae_r - t_far_r)*1e9
let wle_off_after_sae_ns = (t_wle_r_off - t_sae_r)*1e9
let read_idle_ns = (t_pre_r_on - t_clk_r)*1e9
if sel1_read > low
  let errors = errors + 1
end
if sel0_read < high
  let errors = errors + 1
end
if wen_read > low
  let errors = errors + 1
end
if t_wle_r_off < t_sae_r
  let errors = errors + 1
end

* nothing after en falls
meas tran pre_idle max v(pre_n) from=85n to=95n
meas tran wle_idle max v(wle) from=85n to=95n
meas tran sel_idle min v(sel0_n) from=85n to=95n
if pre_idle > low
  let errors = errors + 1
end
if wle_idle > low
  let errors = errors + 1
end
if sel_idle < high
  let errors = errors + 1
end

echo "midrail_nodes = $&midrail"
echo "sequence_errors = $&errors"
echo "pre_before_ready_v = $&pre_trim"
echo "wle_before_ready_v = $&wle_trim"
echo "fire_to_sae_ns = $&fire_to_sae_ns"
echo "stage_ns = $&stage_ns"
echo "pre_off_before_wl_ns = $&pre_off_before_wl_ns"
echo "clk_to_busy_ns = $&clk_to_busy_ns"
echo "clk_to_row_ns = $&clk_to_row_ns"
echo "clk_to_wle_ns = $&clk_to_wle_ns"
echo "clk_to_wl_ns = $&clk_to_wl_ns"
echo "clk_to_sae_ns = $&clk_to_sae_ns"
echo "sae_after_wl_ns = $&sae_after_wl_ns"
echo "wle_off_after_sae_ns = $&wle_off_after_sae_ns"
echo "read_idle_ns = $&read_idle_ns"
echo "write_wl_ns = $&write_wl_ns"
echo "write_wen_ns = $&write_wen_ns"
echo "write_swing_ns = $&write_swing_ns"
echo "wen_off_after_wl_ns = $&wen_off_after_wl_ns"
echo "write_idle_ns = $&write_idle_ns"
wrdata periphery_timing.txt v(clk) v(wle) v(far15) v(pre_n) v(sel0_n) v(sel1_n) v(wen0) v(wen1) v(sae) v(bl71) v(blb71) v(ready) v(fire) v(xdut.busy)
.endc

.end
