* ==============================================================================
* bitcell_tile.sp : 2 x 2 abutted bitcells
* ==============================================================================

* Rows share word lines, columns share bitlines. Nodes a and c of each cell
* stay inside the tile.
.subckt bitcell_tile bl0 blb0 bl1 blb1 wl0 wl1 vdd vss
x00 bl0 blb0 wl0 a00 c00 vdd vss bitcell
x01 bl1 blb1 wl0 a01 c01 vdd vss bitcell
x10 bl0 blb0 wl1 a10 c10 vdd vss bitcell
x11 bl1 blb1 wl1 a11 c11 vdd vss bitcell
.ends bitcell_tile
