* ==============================================================================
* write_driver.sp : cross-coupled write driver and NMOS column mux
* ==============================================================================

.subckt write_driver d wen0 wen1 bl0 blb0 bl1 blb1 vdd vss

* data in both polarities
xpi  data_n d      vdd vdd sg13_lv_pmos w=0.6u l=0.18u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xni  data_n d      vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpt  data   data_n vdd vdd sg13_lv_pmos w=0.6u l=0.18u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xnt  data   data_n vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* Driver pair. The pull-downs carry the write current. The cross-coupled
* PMOS only hold the high side, so they are small and long.
xnw  wbl    data_n vss vss sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xnwb wblb   data   vss vss sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xpw  wbl    wblb   vdd vdd sg13_lv_pmos w=0.5u l=0.18u as=0.17p  ad=0.17p  ps=1.68u pd=1.68u
xpwb wblb   wbl    vdd vdd sg13_lv_pmos w=0.5u l=0.18u as=0.17p  ad=0.17p  ps=1.68u pd=1.68u

* column mux
xm0  wbl    wen0   bl0  vss sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xm0b wblb   wen0   blb0 vss sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xm1  wbl    wen1   bl1  vss sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xm1b wblb   wen1   blb1 vss sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u

.ends write_driver
