periphery standby current of each block
* ==============================================================================
* periphery_leak.sp : standby current of the periphery as in the macro
* ==============================================================================

.include $ROOT/benches/lib/drive.sp

* ------------------------------------------------------------------------------
* Supplies, one pair for each kind of block
* ------------------------------------------------------------------------------

* Each block returns its current through its own ground, so leakage that
* enters a block from a precharged bitline or a neighbour's output is counted
* where it flows to ground.
vdd   vdd   0 {vdd}
vddt  vddt  0 {vdd}
vddd  vddd  0 {vdd}
vddl  vddl  0 {vdd}
vddw  vddw  0 {vdd}
vddo  vddo  0 {vdd}
vsst  vsst  0 0
vssd  vssd  0 0
vssl  vssl  0 0
vssw  vssw  0 0
vsso  vsso  0 0
vss   vss   0 0

* ------------------------------------------------------------------------------
* Stimulus: reset, ready, four clocks, then standby with the clock low
* ------------------------------------------------------------------------------

vclk  sclk 0 pwl(0 0 5n 0 5.1n {vdd} 10n {vdd} 10.1n 0 15n 0 15.1n {vdd} 20n {vdd} 20.1n 0
+ 25n 0 25.1n {vdd} 30n {vdd} 30.1n 0 35n 0 35.1n {vdd} 40n {vdd} 40.1n 0)
vrst  srst 0 pwl(0 0 2n 0 2.1n {vdd})
vrdy  srdy 0 pwl(0 0 16n 0 16.1n {vdd})
vlow  slow 0 0
vone  sone 0 {vdd}

xdclk sclk clk   vdd vss drive
xdrst srst rst_n vdd vss drive
xdrdy srdy ready vdd vss drive
xdlow slow zero  vdd vss drive
xdone sone one   vdd vss drive

* ------------------------------------------------------------------------------
* Periphery as instantiated in the macro
* ------------------------------------------------------------------------------

xtim clk rst_n zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero
+ ready zero ra1 ra2 ra3 ra4 wle pre_n sel0_n sel1_n wen0 wen1 sae
+ dr0 dr1 dr2 dr3 dr4 dr5 dr6 dr7 vddt vsst timing

xdec ra1 ra2 ra3 ra4 wle row0 row1 row2 row3 row4 row5 row6 row7
+ row8 row9 row10 row11 row12 row13 row14 row15 vddd vssd row_decoder

* word lines carry their wire only: the access gates' own leakage is the cells'
xl0  row0  wl0  vddl vssl wl_driver
xl1  row1  wl1  vddl vssl wl_driver
xl2  row2  wl2  vddl vssl wl_driver
xl3  row3  wl3  vddl vssl wl_driver
xl4  row4  wl4  vddl vssl wl_driver
xl5  row5  wl5  vddl vssl wl_driver
xl6  row6  wl6  vddl vssl wl_driver
xl7  row7  wl7  vddl vssl wl_driver
xl8  row8  wl8  vddl vssl wl_driver
xl9  row9  wl9  vddl vssl wl_driver
xl10 row10 wl10 vddl vssl wl_driver
xl11 row11 wl11 vddl vssl wl_driver
xl12 row12 wl12 vddl vssl wl_driver
xl13 row13 wl13 vddl vssl wl_driver
xl14 row14 wl14 vddl vssl wl_driver
xl15 row15 wl15 vddl vssl wl_driver
cw0  wl0  vss 12f
cw1  wl1  vss 12f
cw2  wl2  vss 12f
cw3  wl3  vss 12f
cw4  wl4  vss 12f
cw5  wl5  vss 12f
cw6  wl6  vss 12f
cw7  wl7  vss 12f
cw8  wl8  vss 12f
cw9  wl9  vss 12f
cw10 wl10 vss 12f
cw11 wl11 vss 12f
cw12 wl12 vss 12f
cw13 wl13 vss 12f
cw14 wl14 vss 12f
cw15 wl15 vss 12f

* Bitlines sit at vdd, as with the precharge on. The write drivers hold the
* registered data (all zero after reset), so one mux NMOS of each column
* sees the full supply.
xw0 dr0 wen0 wen1 vdd vdd vdd vdd vddw vssw write_driver
xw1 dr1 wen0 wen1 vdd vdd vdd vdd vddw vssw write_driver
xw2 dr2 wen0 wen1 vdd vdd vdd vdd vddw vssw write_driver
xw3 dr3 wen0 wen1 vdd vdd vdd vdd vddw vssw write_driver
xw4 dr4 wen0 wen1 vdd vdd vdd vdd vddw vssw write_driver
xw5 dr5 wen0 wen1 vdd vdd vdd vdd vddw vssw write_driver
xw6 dr6 wen0 wen1 vdd vdd vdd vdd vddw vssw write_driver
xw7 dr7 wen0 wen1 vdd vdd vdd vdd vddw vssw write_driver

* output buffers, four holding each value
xo0 zero out0 vddo vsso dout_buffer
xo1 zero out1 vddo vsso dout_buffer
xo2 zero out2 vddo vsso dout_buffer
xo3 zero out3 vddo vsso dout_buffer
xo4 one  out4 vddo vsso dout_buffer
xo5 one  out5 vddo vsso dout_buffer
xo6 one  out6 vddo vsso dout_buffer
xo7 one  out7 vddo vsso dout_buffer
co0 out0 vss 20f
co1 out1 vss 20f
co2 out2 vss 20f
co3 out3 vss 20f
co4 out4 vss 20f
co5 out5 vss 20f
co6 out6 vss 20f
co7 out7 vss 20f

* ------------------------------------------------------------------------------
* Run and figures
* ------------------------------------------------------------------------------

.control
save vdd i(vsst) i(vssd) i(vssl) i(vssw) i(vsso) i(vddt) i(vddd) i(vddl) i(vddw) i(vddo)
+ xtim.ready_s xtim.busy pre_n sel0_n wle
tran 50p 60n

meas tran supply find v(vdd) at=1n
let low = 0.1*supply
let high = 0.9*supply
let errors = 0

* the state at standby: ready taken, no access, precharge on
meas tran ready_s_end find v(xtim.ready_s) at=45n
meas tran busy_end find v(xtim.busy) at=45n
meas tran pre_end find v(pre_n) at=45n
meas tran sel0_end find v(sel0_n) at=45n
if ready_s_end < high
  let errors = errors + 1
end
if busy_end > low
  let errors = errors + 1
end
if pre_end > low
  let errors = errors + 1
end
if sel0_end < high
  let errors = errors + 1
end

* ground return of each block, averaged once settled
meas tran ground_timing avg i(vsst) from=50n to=60n
meas tran ground_decoder avg i(vssd) from=50n to=60n
meas tran ground_wl avg i(vssl) from=50n to=60n
meas tran ground_write avg i(vssw) from=50n to=60n
meas tran ground_dout avg i(vsso) from=50n to=60n
meas tran supply_timing avg i(vddt) from=50n to=60n
meas tran supply_decoder avg i(vddd) from=50n to=60n
meas tran supply_wl avg i(vddl) from=50n to=60n
meas tran supply_write avg i(vddw) from=50n to=60n
meas tran supply_dout avg i(vddo) from=50n to=60n
let timing_na = ground_timing*1e9
let decoder_na = ground_decoder*1e9
let wl_drivers_na = ground_wl*1e9
let write_drivers_na = ground_write*1e9
let dout_buffers_na = ground_dout*1e9
let periphery_na = timing_na + decoder_na + wl_drivers_na + write_drivers_na + dout_buffers_na
let supply_na = -(supply_timing + supply_decoder + supply_wl + supply_write + supply_dout)*1e9

echo "standby_errors = $&errors"
echo "timing_na = $&timing_na"
echo "decoder_na = $&decoder_na"
echo "wl_drivers_na = $&wl_drivers_na"
echo "write_drivers_na = $&write_drivers_na"
echo "dout_buffers_na = $&dout_buffers_na"
echo "periphery_na = $&periphery_na"
echo "periphery_supply_na = $&supply_na"
.endc

.end
