* chopped_tran.sp : whole modulator, plain window then one chop period
*
* benches/chopped.py puts the corner header, the cells and the inputs (x, y,
* first_chop) ahead of this text.

.include $ROOT/levels/int1.spice
.include $ROOT/levels/int2.spice
.include $ROOT/levels/dapwatt.spice
.include $ROOT/benches/chopped.spice

.control
set num_threads=1
set wr_vecnames
save v(bit) v(xdut.v1p) v(xdut.v1n) v(xdut.vgp) v(xdut.vgn) v(chop)
* plain window of clocks 20 to 39, chopped window of clocks 41 to 296; C1 is
* read up to 0.9 us after edge 297
tran 2n 298.5u 0 10n
wrdata chopped_tran.dat v(bit) v(xdut.v1p) v(xdut.v1n) v(xdut.vgp) v(xdut.vgn) v(chop)
.endc
.end
