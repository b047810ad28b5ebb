mult_offset
* =============================================================================
* mult_offset.sp : offset of the multiplier on the first integrator
* =============================================================================

.include $ROOT/levels/int1.spice
.include $ROOT/benches/mult_dc.spice
.include $ROOT/benches/chop_rest.spice

.control
set num_threads=1

* The zero-input point on 1 MOhm and the 9 by 9 grid on 100 kOhm of mult_dc,
* with the same circuit, options and reads, for the offset in % FS alone.
optran 1 1 1 1u 500u 0

set wr_singlescale
set wr_vecnames
set plotname = "$curplot"

* ---------------------------------------------------------------------------
* Zero inputs on 1 MOhm
* ---------------------------------------------------------------------------
dc Vx 0 0 1
strcmp stale "$curplot" "$plotname"
if $stale = 0
  echo "mult_offset: zero point failed"
  quit 1
end
set plotname = "$curplot"
let xin   = v(xdiff)
let yin   = v(ydiff)
let idiff = i(vfp) - i(vfn)
wrdata mult_dc_zero.dat xin yin idiff

* ---------------------------------------------------------------------------
* 9 by 9 grid on 100 kOhm
* ---------------------------------------------------------------------------
alterparam lfb = 192.3u
reset
dc Vx -0.5 0.5 0.125 Vy -0.5 0.5 0.125
strcmp stale "$curplot" "$plotname"
if $stale = 0
  echo "mult_offset: grid sweep failed"
  quit 1
end
set plotname = "$curplot"
let xin   = v(xdiff)
let yin   = v(ydiff)
let idiff = i(vfp) - i(vfn)
wrdata mult_dc_grid.dat xin yin idiff
.endc
.end
