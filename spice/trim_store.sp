* ==============================================================================
* trim_store.sp : five DICE trim latches of one sense slice
* ==============================================================================

* Latch k holds bit k of the offset-binary code, node a on t<k> and node c on
* c<k>, and is written like a memory row: write line tw<k>, and the slice's
* one data pair with bl = td. The pair is driven at all times, so a latch
* whose line is low sees a full-rail pair through its off access devices.
.subckt trim_store tw0 tw1 tw2 tw3 tw4 td t0 t1 t2 t3 t4 vdd vss

* ------------------------------------------------------------------------------
* Data pair
* ------------------------------------------------------------------------------

* Each line has a driver of its own whose input is never the other line.
* With bl driven from blb, four latches holding 1 pulled blb low through
* their access devices, bl followed, and the row write of 0 was lost.
xtd_p  td_n td   vdd vdd sg13_lv_pmos w=0.3u l=0.18u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xtd_n  td_n td   vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* Line drivers hold their line against eight access devices of four latches
* written together; PMOS 0.18 um long for leakage.
xbl_p  bl   td_n vdd vdd sg13_lv_pmos w=2.0u l=0.18u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xbl_n  bl   td_n vss vss sg13_lv_nmos w=1.0u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xblb_p blb  td   vdd vdd sg13_lv_pmos w=2.0u l=0.18u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xblb_n blb  td   vss vss sg13_lv_nmos w=1.0u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ------------------------------------------------------------------------------
* Latches
* ------------------------------------------------------------------------------

xlatch0 bl blb tw0 t0 c0 vdd vss bitcell
xlatch1 bl blb tw1 t1 c1 vdd vss bitcell
xlatch2 bl blb tw2 t2 c2 vdd vss bitcell
xlatch3 bl blb tw3 t3 c3 vdd vss bitcell
xlatch4 bl blb tw4 t4 c4 vdd vss bitcell
.ends trim_store
