* huiret sequencer on its power switch

.include $ROOT/benches/lib/drive.sp
.include $ROOT/build/rtl/trim_ctrl_gates.sp

* ------------------------------------------------------------------------------
* Supplies and inputs
* ------------------------------------------------------------------------------

* The bench drivers have their own supply, so i(vdd) is the switch's and the
* sequencer's alone.
vdd  vdd  0 {vdd}
vdrv vdrv 0 {vdd}

* 10 ns clock from 10 ns and decisions held at 10100101. The reset is
* released at 1.2 ns, while the rail is still coming up.
vclk   clk_s   0 pulse(0 {vdd} 9.95n 0.1n 0.1n 4.9n 10n)
vrst_n rst_n_s 0 pwl(0 0 1.15n 0 1.25n {vdd})
vclr   clr_s   0 pwl(0 0 0.45n 0 0.55n {vdd} 0.95n {vdd} 1.05n 0)
vq1    q1_s    0 {vdd}
vq0    q0_s    0 0
xdclk  clk_s   clk   vdrv 0 drive
xdrst  rst_n_s rst_n vdrv 0 drive
xdq1   q1_s    q_one vdrv 0 drive
xdq0   q0_s    q_zero vdrv 0 drive

* ------------------------------------------------------------------------------
* Switch, sequencer and the ready latch's stand-in
* ------------------------------------------------------------------------------

* The ready latch's stand-in, an SR latch of bench NOR gates, is set from an
* earlier trim, cleared by the reset at 1 ns and set again by done; half is
* its inverted output through a bench driver.
.subckt bench_nor2 a b y vdd vss
xpa m a vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpb y b m   vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xna y a vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xnb y b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends bench_nor2

xdclr  clr_s   clr   vdrv 0 drive
xlatch_q  clr  ready_n ready   vdrv 0 bench_nor2
xlatch_qb done  ready   ready_n vdrv 0 bench_nor2
xdhalf ready_n half  vdrv 0 drive
.ic v(ready)={vdd} v(ready_n)=0

xpower half rst_n done_ctl rst_n_ctl done vdd_ctl vdd 0 ctl_power
xctl   clk rst_n_ctl q_one q_zero q_one q_zero q_zero q_one q_zero q_one
+      tw0 tw1 tw2 tw3 tw4 td0 td1 td2 td3 td4 td5 td6 td7 fire done_ctl vdd_ctl 0 trim_ctrl_gates

* loads of the gates and trim stores behind every output
ctw0  tw0  0 5f
ctw1  tw1  0 5f
ctw2  tw2  0 5f
ctw3  tw3  0 5f
ctw4  tw4  0 5f
ctd0  td0  0 5f
ctd1  td1  0 5f
ctd2  td2  0 5f
ctd3  td3  0 5f
ctd4  td4  0 5f
ctd5  td5  0 5f
ctd6  td6  0 5f
ctd7  td7  0 5f
cfire fire 0 5f
cdone done_ctl 0 5f
cdone_iso done 0 5f

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------

.ic v(vdd_ctl)=0

.save v(vdd) v(clk) v(rst_n) v(rst_n_ctl) v(vdd_ctl) v(done_ctl) v(done) v(half) v(fire) v(tw4) v(td0) i(vdd)

.control
tran 20p 600n 0 0.5n

* rising clock edges from the reset release to done, the first at 10 ns
let supply = v(vdd)[0]
let mid = supply / 2
meas tran t_done when v(done)=$&mid rise=1
let done_cycle = floor((t_done - 10e-9) / 10e-9) + 1

* largest drop of the sequencer's rail while it runs, and its level after
meas tran rail_min min v(vdd_ctl) from=30n to=t_done
let drop_mv = (supply - rail_min) * 1000
meas tran rail_off find v(vdd_ctl) at=590n
let off_mv = rail_off * 1000

* done while the rail comes up, before the first clock edge, at the
* sequencer's output and after the isolation
meas tran ctl_early max v(done_ctl) from=0 to=9n
let ctl_early_mv = ctl_early * 1000
meas tran done_early max v(done) from=0 to=9n
let early_mv = done_early * 1000

* reset release behind the rail
meas tran t_rail when v(vdd_ctl)=$&mid rise=1
meas tran t_release when v(rst_n_ctl)=$&mid rise=1
let release_ns = (t_release - t_rail) * 1e9

* standby current once the switch is off
meas tran i_off avg i(vdd) from=560n to=600n
let off_na = -i_off * 1e9

echo "done_cycle = $&done_cycle"
echo "drop_mv = $&drop_mv"
echo "off_mv = $&off_mv"
echo "release_ns = $&release_ns"
echo "off_na = $&off_na"
echo "ctl_early_mv = $&ctl_early_mv"
echo "early_mv = $&early_mv"
wrdata ctl_power.txt v(clk) v(rst_n_ctl) v(vdd_ctl) v(done_ctl) v(done) v(half) i(vdd)
.endc

.end
