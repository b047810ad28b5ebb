ref_span
* =============================================================================
* ref_span.sp : full-scale mapping at two reference spans
* =============================================================================

.include $ROOT/levels/int1.spice
.include $ROOT/benches/mult_dc.spice
.include $ROOT/benches/chop_rest.spice

.control
set num_threads=1
optran 1 1 1 1u 500u 0

set wr_singlescale
set wr_vecnames

* Every sweep runs on the grid's 100 kOhm. The DAC outputs are held by
* sources, so the feedback does not bear on I_DAC. The reference is moved
* after the reset, which would restore it.
alterparam lfb = 192.3u
reset
set plotname = "$curplot"

* ---------------------------------------------------------------------------
* Span 1.188 V, 1% low, about the 1.95 V mid level
* ---------------------------------------------------------------------------
alter Vrefp dc = 2.544
alter Vrefn dc = 1.356
dc Vbit 0 1 1
strcmp stale "$curplot" "$plotname"
if $stale = 0
  echo "ref_span: low DAC sweep failed"
  quit 1
end
set plotname = "$curplot"
let bitin = v(bit)
let ioutp = i(vdp)
let ioutn = i(vdn)
wrdata ref_low_dac.dat bitin ioutp ioutn

dc Vx -0.5 0.5 0.125 Vy -0.5 0.5 0.125
strcmp stale "$curplot" "$plotname"
if $stale = 0
  echo "ref_span: low grid sweep failed"
  quit 1
end
set plotname = "$curplot"
let xin   = v(xdiff)
let yin   = v(ydiff)
let idiff = i(vfp) - i(vfn)
wrdata ref_low_grid.dat xin yin idiff

* ---------------------------------------------------------------------------
* Span 1.212 V, 1% high
* ---------------------------------------------------------------------------
alter Vrefp dc = 2.556
alter Vrefn dc = 1.344
dc Vbit 0 1 1
strcmp stale "$curplot" "$plotname"
if $stale = 0
  echo "ref_span: high DAC sweep failed"
  quit 1
end
set plotname = "$curplot"
let bitin = v(bit)
let ioutp = i(vdp)
let ioutn = i(vdn)
wrdata ref_high_dac.dat bitin ioutp ioutn

dc Vx -0.5 0.5 0.125 Vy -0.5 0.5 0.125
strcmp stale "$curplot" "$plotname"
if $stale = 0
  echo "ref_span: high grid sweep failed"
  quit 1
end
set plotname = "$curplot"
let xin   = v(xdiff)
let yin   = v(ydiff)
let idiff = i(vfp) - i(vfn)
wrdata ref_high_grid.dat xin yin idiff
.endc
.end
