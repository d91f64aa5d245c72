periphery output buffer into 20 fF
* ==============================================================================
* periphery_dout.sp : output buffer delay into 20 fF
* ==============================================================================

.include $ROOT/benches/lib/drive.sp

vdd vdd 0 {vdd}
vss vss 0 0

vin  sin 0 pwl(0 0 1n 0 1.1n {vdd} 3n {vdd} 3.1n 0)
xdin sin in vdd vss drive

xdut in out vdd vss dout_buffer
cload out vss 20f

.control
save vdd in out
tran 2p 5n

meas tran supply find v(vdd) at=0.5n
let half = 0.5*supply
meas tran t_in_r when v(in)=half rise=1
meas tran t_out_r when v(out)=half rise=1
meas tran t_in_f when v(in)=half fall=1
meas tran t_out_f when v(out)=half fall=1
let rise_ns = (t_out_r - t_in_r)*1e9
let fall_ns = (t_out_f - t_in_f)*1e9
let dout_ns = rise_ns
if fall_ns > rise_ns
  let dout_ns = fall_ns
end

echo "dout_rise_ns = $&rise_ns"
echo "dout_fall_ns = $&fall_ns"
echo "dout_ns = $&dout_ns"
wrdata periphery_dout.txt v(in) v(out)
.endc

.end
