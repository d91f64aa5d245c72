* huiret sense amplifier noise estimate
* ==============================================================================
* noise.sp : input-referred noise of the sense amplifier, an estimate
* ==============================================================================

.include $ROOT/benches/lib/drive.sp

* ngspice has no periodic noise analysis, so the amplifier's noise is taken
* from .noise of its input pair and tail in the integration phase, held at a
* fixed bias, and spread over the integration time of a real firing.
.options sparse

vdd  vdd  0 {vdd}
vdrv vdrv 0 {vdd}

* ------------------------------------------------------------------------------
* Input pair and tail at the integration bias
* ------------------------------------------------------------------------------

* Sized as in the slice. The drains sit where sp and sn are halfway through
* the integration, and their currents are read by noiseless sources.
vinp   inp   0 dc {vdd} ac 1
vinn   inn   0 dc {vdd}
vbias  sae   0 {vdd}
vdrain drain 0 {0.85 * vdd}
vsp    drain sp 0
vsn    drain sn 0
xin_p0 sp inp tail 0 sg13_lv_nmos w=2.0u l=0.3u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xin_p1 sp inp tail 0 sg13_lv_nmos w=2.0u l=0.3u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xin_p2 sp inp tail 0 sg13_lv_nmos w=2.0u l=0.3u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xin_p3 sp inp tail 0 sg13_lv_nmos w=2.0u l=0.3u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xin_n0 sn inn tail 0 sg13_lv_nmos w=2.0u l=0.3u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xin_n1 sn inn tail 0 sg13_lv_nmos w=2.0u l=0.3u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xin_n2 sn inn tail 0 sg13_lv_nmos w=2.0u l=0.3u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xin_n3 sn inn tail 0 sg13_lv_nmos w=2.0u l=0.3u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xtail  tail sae 0 0 sg13_lv_nmos w=9.0u l=0.13u as=3.06p ad=3.06p ps=18.68u pd=18.68u
hdiff  diff 0 poly(2) vsp vsn 0 1 -1

* ------------------------------------------------------------------------------
* A firing of the drawn slice from equal inputs
* ------------------------------------------------------------------------------

* Precharge and mux on, as in the trim, so both inputs sit at the bitlines'
* level; mid code, half step off.
vpre  pre_n 0 0
vsel0 sel0_n 0 0
vsel1 sel1_n 0 {vdd}
vhalf half 0 0
vt0   t0 0 0
vt1   t1 0 0
vt2   t2 0 0
vt3   t3 0 0
vt4   t4 0 {vdd}
vsae  sae_s 0 pwl(0 0 1n 0 1.1n {vdd})
xsae  sae_s sae_slice vdrv 0 drive
cbl0  bl0  0 60f
cblb0 blb0 0 60f
cbl1  bl1  0 60f
cblb1 blb1 0 60f
x1 bl0 blb0 bl1 blb1 pre_n sel0_n sel1_n sae_slice t0 t1 t2 t3 t4 half q vdd 0 sense_slice
xnext q q_next vdrv 0 drive
.ic v(q)=0 v(x1.qb)={vdd}

.control
set wr_singlescale
option numdgt=7

* input-referred density where the pair's noise is white
noise v(diff) vinp lin 2 1e8 1e9
setplot noise1
let density = inoise_spectrum[1]
let gain_ms = 1e3 * onoise_spectrum[1] / density

* integration time: sense enable at half supply to the first of lp and ln
* falling a tenth of the supply, where the latch pair takes over
tran 1p 3n 0 5p
meas tran t_sae when v(sae_slice)={vdd / 2} rise=1
meas tran t_lp when v(x1.lp)={0.9 * vdd} fall=1
meas tran t_ln when v(x1.ln)={0.9 * vdd} fall=1
if t_sae < 0 | t_lp < 0 | t_ln < 0
  echo "noise bench: a firing measure failed"
  quit 1
end
let t_int = t_lp - t_sae
if t_ln < t_lp
  let t_int = t_ln - t_sae
end

* White density over the integration's noise bandwidth, 1 / (2 t_int)
let sigma_uv = 1e6 * noise1.density / sqrt(2 * t_int)
let density_nv = noise1.density * 1e9
let gm_ms = noise1.gain_ms
let t_int_ps = t_int * 1e12
echo "density_nv_rthz = $&density_nv"
echo "gm_ms = $&gm_ms"
echo "t_int_ps = $&t_int_ps"
echo "sigma_uv = $&sigma_uv"
.endc
.end
