periphery row decoder and word-line drivers
* ==============================================================================
* periphery_decoder.sp : decode time and far-end word-line rise
* ==============================================================================

.include $ROOT/benches/lib/drive.sp

* ------------------------------------------------------------------------------
* Word-line load
* ------------------------------------------------------------------------------

* 64 access gates (0.15u, as in the bitcell, drain and source at vdd as in a
* lumped cell) and 60 um of Metal1 at 0.2 fF/um, in four sections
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

.subckt row in far vdd vss
xdrv in  near vdd vss wl_driver
xwl  near far  vdd vss wordline
.ends row

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------

vdd vdd 0 {vdd}
vss vss 0 0

* wle rises at 2 ns (row 0), the address goes to 15 at 4 ns, wle falls at
* 6 ns, and the address goes to 5 at 8 ns with wle low
vwle sw  0 pwl(0 0 2n 0 2.1n {vdd} 6n {vdd} 6.1n 0)
va1  sa1 0 pwl(0 0 4n 0 4.1n {vdd})
va2  sa2 0 pwl(0 0 4n 0 4.1n {vdd} 8n {vdd} 8.1n 0)
va3  sa3 0 pwl(0 0 4n 0 4.1n {vdd})
va4  sa4 0 pwl(0 0 4n 0 4.1n {vdd} 8n {vdd} 8.1n 0)

xdw  sw  wle vdd vss drive
xd1  sa1 a1  vdd vss drive
xd2  sa2 a2  vdd vss drive
xd3  sa3 a3  vdd vss drive
xd4  sa4 a4  vdd vss drive

* ------------------------------------------------------------------------------
* Decoder and the 16 rows
* ------------------------------------------------------------------------------

xdec a1 a2 a3 a4 wle row0 row1 row2 row3 row4 row5 row6 row7
+ row8 row9 row10 row11 row12 row13 row14 row15 vdd vss row_decoder

xr0  row0  far0  vdd vss row
xr1  row1  far1  vdd vss row
xr2  row2  far2  vdd vss row
xr3  row3  far3  vdd vss row
xr4  row4  far4  vdd vss row
xr5  row5  far5  vdd vss row
xr6  row6  far6  vdd vss row
xr7  row7  far7  vdd vss row
xr8  row8  far8  vdd vss row
xr9  row9  far9  vdd vss row
xr10 row10 far10 vdd vss row
xr11 row11 far11 vdd vss row
xr12 row12 far12 vdd vss row
xr13 row13 far13 vdd vss row
xr14 row14 far14 vdd vss row
xr15 row15 far15 vdd vss row

* ------------------------------------------------------------------------------
* Run and figures
* ------------------------------------------------------------------------------

.control
save vdd wle a1 row0 row5 row15 far0 far5 far15 far1 far14
tran 5p 10n

meas tran supply find v(vdd) at=1n
let low = 0.1*supply
let high = 0.9*supply
let half = 0.5*supply
let errors = 0

* wle to row 0, then the address to row 15 with wle high
meas tran t_wle when v(wle)=half rise=1
meas tran t_row0 when v(row0)=half rise=1
meas tran t_far0 when v(far0)=half rise=1
meas tran t_addr when v(a1)=half rise=1
meas tran t_row15 when v(row15)=half rise=1
meas tran t_row0_off when v(row0)=half fall=1
meas tran t_far15 when v(far15)=half rise=1
meas tran t_far15_10 when v(far15)=low rise=1
meas tran t_far15_90 when v(far15)=high rise=1
let wle_to_row_ns = (t_row0 - t_wle)*1e9
let decode_ns = (t_row15 - t_addr)*1e9
let deselect_ns = (t_row0_off - t_addr)*1e9
let wl_delay_ns = (t_far15 - t_row15)*1e9
let wl_rise_ns = (t_far15_90 - t_far15_10)*1e9
let wle_to_wl_ns = (t_far0 - t_wle)*1e9

* only the addressed row, and none while wle is low
meas tran far1_max max v(far1) from=1n to=10n
meas tran far14_max max v(far14) from=1n to=10n
meas tran far5_max max v(far5) from=6.5n to=10n
meas tran far15_end find v(far15) at=9.9n
if far1_max > low
  let errors = errors + 1
end
if far14_max > low
  let errors = errors + 1
end
if far5_max > low
  let errors = errors + 1
end
if far15_end > low
  let errors = errors + 1
end

echo "decode_errors = $&errors"
echo "wle_to_row_ns = $&wle_to_row_ns"
echo "decode_ns = $&decode_ns"
echo "deselect_ns = $&deselect_ns"
echo "wl_delay_ns = $&wl_delay_ns"
echo "wl_rise_ns = $&wl_rise_ns"
echo "wle_to_wl_ns = $&wle_to_wl_ns"
wrdata periphery_decoder.txt v(wle) v(a1) v(row0) v(row15) v(far0) v(far15)
.endc

.end
