periphery write driver: bitline swing and release
* ==============================================================================
* periphery_write.sp : write swing on each column, release between writes
* ==============================================================================

.include $ROOT/benches/lib/drive.sp

* One column: precharge and equalize PMOS (1 um each) and the rest of the
* bitline (16 cells' access junctions, wire, mux) as 25 fF.
.subckt column bl blb pre_n vdd vss
xpb bl  pre_n vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpc blb pre_n vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpe bl  pre_n blb vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
cb  bl  vss 25f
cc  blb vss 25f
.ends column

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------

vdd vdd 0 {vdd}
vss vss 0 0

* write 0 into column 0 at 2.5 ns, 1 into column 1 at 6.5 ns, data moves
* with both enables low at 5 ns and 9 ns
vpre sp  0 pwl(0 0 2n 0 2.1n {vdd} 4.3n {vdd} 4.4n 0 6n 0 6.1n {vdd} 8.3n {vdd} 8.4n 0)
vw0  sw0 0 pwl(0 0 2.5n 0 2.6n {vdd} 4n {vdd} 4.1n 0)
vw1  sw1 0 pwl(0 0 6.5n 0 6.6n {vdd} 8n {vdd} 8.1n 0)
vd   sd  0 pwl(0 0 5n 0 5.1n {vdd} 9n {vdd} 9.1n 0)

xdp  sp  pre_n vdd vss drive
xd0  sw0 wen0  vdd vss drive
xd1  sw1 wen1  vdd vss drive
xdd  sd  d     vdd vss drive

* ------------------------------------------------------------------------------
* Write driver and its columns
* ------------------------------------------------------------------------------

xdut d wen0 wen1 bl0 blb0 bl1 blb1 vdd vss write_driver
xc0  bl0 blb0 pre_n vdd vss column
xc1  bl1 blb1 pre_n vdd vss column

* ------------------------------------------------------------------------------
* Run and figures
* ------------------------------------------------------------------------------

.control
save vdd d wen0 wen1 pre_n bl0 blb0 bl1 blb1
tran 5p 11n

meas tran supply find v(vdd) at=1n
let low = 0.1*supply
let high = 0.9*supply
let half = 0.5*supply
let errors = 0

* swing to 10% of vdd from the enable's 50% point
meas tran t_wen0 when v(wen0)=half rise=1
meas tran t_bl0 when v(bl0)=low fall=1
meas tran t_wen1 when v(wen1)=half rise=1
meas tran t_blb1 when v(blb1)=low fall=1
let swing0_ns = (t_bl0 - t_wen0)*1e9
let swing1_ns = (t_blb1 - t_wen1)*1e9
let write_swing_ns = swing0_ns
if swing1_ns > swing0_ns
  let write_swing_ns = swing1_ns
end

* the other bitline and the other column hold
meas tran blb0_min min v(blb0) from=2.5n to=4.3n
meas tran bl1_min1 min v(bl1) from=2n to=4.3n
meas tran blb1_min1 min v(blb1) from=2n to=4.3n
meas tran bl1_min2 min v(bl1) from=6.5n to=8.3n
meas tran bl0_min2 min v(bl0) from=6n to=8.3n
meas tran blb0_min2 min v(blb0) from=6n to=8.3n
if blb0_min < high
  let errors = errors + 1
end
if bl1_min1 < high
  let errors = errors + 1
end
if blb1_min1 < high
  let errors = errors + 1
end
if bl1_min2 < high
  let errors = errors + 1
end
if bl0_min2 < high
  let errors = errors + 1
end
if blb0_min2 < high
  let errors = errors + 1
end

* released: data moves with both enables low and precharge on
meas tran rel_bl0 min v(bl0) from=4.9n to=6n
meas tran rel_blb0 min v(blb0) from=4.9n to=6n
meas tran rel_bl1 min v(bl1) from=8.9n to=11n
meas tran rel_blb1 min v(blb1) from=8.9n to=11n
if rel_bl0 < high
  let errors = errors + 1
end
if rel_blb0 < high
  let errors = errors + 1
end
if rel_bl1 < high
  let errors = errors + 1
end
if rel_blb1 < high
  let errors = errors + 1
end

echo "write_errors = $&errors"
echo "swing0_ns = $&swing0_ns"
echo "swing1_ns = $&swing1_ns"
echo "write_swing_ns = $&write_swing_ns"
wrdata periphery_write.txt v(wen0) v(wen1) v(d) v(pre_n) v(bl0) v(blb0) v(bl1) v(blb1)
.endc

.end
