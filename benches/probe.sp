* cosim probe
.include $ROOT/benches/lib/drive.sp
.include $ROOT/spice/trim_ctrl_cosim.sp
vdd vdd 0 {vdd}
vclk clk_s 0 pulse(0 {vdd} 5n 100p 100p 4.9n 10n)
vrst rst_s 0 pwl(0 0 22n 0 22.1n {vdd})
xd1 clk_s clk vdd 0 drive
xd2 rst_s rst_n vdd 0 drive
xc clk rst_n 0 0 0 0 0 0 0 0 t0_0 t0_1 t0_2 t0_3 t0_4 t1_0 t1_1 t1_2 t1_3 t1_4 t2_0 t2_1 t2_2 t2_3 t2_4 t3_0 t3_1 t3_2 t3_3 t3_4 t4_0 t4_1 t4_2 t4_3 t4_4 t5_0 t5_1 t5_2 t5_3 t5_4 t6_0 t6_1 t6_2 t6_3 t6_4 t7_0 t7_1 t7_2 t7_3 t7_4 half fire ready vdd 0 trim_ctrl_cosim
.control
tran 20p 400n
let vhalf = v(vdd)[0]/2
meas tran tready when v(ready)=$&vhalf rise=1
let cyc = (tready - 22n)/10n
echo "ready_cycles = $&cyc"
let c0 = v(t0_4)[length(time)-1]
echo "code0 = $&c0"
wrdata /tmp/probe.txt v(clk) v(rst_n) v(fire) v(ready) v(half) v(t0_4) v(t0_0)
rusage time
.endc
.end
