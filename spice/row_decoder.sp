* ==============================================================================
* row_decoder.sp : NAND2 predecode, NOR3 row select
* ==============================================================================

* ------------------------------------------------------------------------------
* Gates
* ------------------------------------------------------------------------------

.subckt decoder_inv in out vdd vss params: wn=0.4u wp=0.8u lp=0.18u
xp out in vdd vdd sg13_lv_pmos w={wp} l={lp} as={wp*0.34u} ad={wp*0.34u} ps={2*wp+0.68u} pd={2*wp+0.68u}
xn out in vss vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*wn+0.68u} pd={2*wn+0.68u}
.ends decoder_inv

* predecode NAND, fanout of four NOR3 inputs
.subckt decoder_nand2 a b out vdd vss
xpa out a   vdd vdd sg13_lv_pmos w=1.2u l=0.15u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xpb out b   vdd vdd sg13_lv_pmos w=1.2u l=0.15u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xna out a   mid vss sg13_lv_nmos w=1u   l=0.13u as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
xnb mid b   vss vss sg13_lv_nmos w=1u   l=0.13u as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
.ends decoder_nand2

* Row NOR. The PMOS stay at 0.13u for speed, since in standby at least the
* enable device is off in every stack. The enable sits next to the output
* because it arrives last.
.subckt decoder_nor3 a b enable_n out vdd vss
xpa m1  a        vdd vdd sg13_lv_pmos w=2u   l=0.13u as=0.68p  ad=0.68p  ps=4.68u pd=4.68u
xpb m2  b        m1  vdd sg13_lv_pmos w=2u   l=0.13u as=0.68p  ad=0.68p  ps=4.68u pd=4.68u
xpe out enable_n m2  vdd sg13_lv_pmos w=2u   l=0.13u as=0.68p  ad=0.68p  ps=4.68u pd=4.68u
xna out a        vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnb out b        vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xne out enable_n vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
.ends decoder_nor3

* ------------------------------------------------------------------------------
* Row decoder
* ------------------------------------------------------------------------------

.subckt row_decoder a1 a2 a3 a4 wle row0 row1 row2 row3 row4 row5 row6 row7
+ row8 row9 row10 row11 row12 row13 row14 row15 vdd vss

* complements
xa1b a1  a1b      vdd vss decoder_inv
xa2b a2  a2b      vdd vss decoder_inv
xa3b a3  a3b      vdd vss decoder_inv
xa4b a4  a4b      vdd vss decoder_inv
* The enable buffer's PMOS is on in standby and leaks only through its gate,
* so it is wide and short for a fast word-line fall.
xwle wle wle_n    vdd vss decoder_inv wn=3u   wp=2u   lp=0.13u

* predecode of a2:a1, low active
xpa0 a2b a1b pa0  vdd vss decoder_nand2
xpa1 a2b a1  pa1  vdd vss decoder_nand2
xpa2 a2  a1b pa2  vdd vss decoder_nand2
xpa3 a2  a1  pa3  vdd vss decoder_nand2

* predecode of a4:a3, low active
xpb0 a4b a3b pb0  vdd vss decoder_nand2
xpb1 a4b a3  pb1  vdd vss decoder_nand2
xpb2 a4  a3b pb2  vdd vss decoder_nand2
xpb3 a4  a3  pb3  vdd vss decoder_nand2

* row select
xr0  pa0 pb0 wle_n row0  vdd vss decoder_nor3
xr1  pa1 pb0 wle_n row1  vdd vss decoder_nor3
xr2  pa2 pb0 wle_n row2  vdd vss decoder_nor3
xr3  pa3 pb0 wle_n row3  vdd vss decoder_nor3
xr4  pa0 pb1 wle_n row4  vdd vss decoder_nor3
xr5  pa1 pb1 wle_n row5  vdd vss decoder_nor3
xr6  pa2 pb1 wle_n row6  vdd vss decoder_nor3
xr7  pa3 pb1 wle_n row7  vdd vss decoder_nor3
xr8  pa0 pb2 wle_n row8  vdd vss decoder_nor3
xr9  pa1 pb2 wle_n row9  vdd vss decoder_nor3
xr10 pa2 pb2 wle_n row10 vdd vss decoder_nor3
xr11 pa3 pb2 wle_n row11 vdd vss decoder_nor3
xr12 pa0 pb3 wle_n row12 vdd vss decoder_nor3
xr13 pa1 pb3 wle_n row13 vdd vss decoder_nor3
xr14 pa2 pb3 wle_n row14 vdd vss decoder_nor3
xr15 pa3 pb3 wle_n row15 vdd vss decoder_nor3

.ends row_decoder
