mult_chop
* =============================================================================
* mult_chop.sp : both chopper states of the loaded multiplier, from chop
* =============================================================================

.include $ROOT/levels/int1.spice
.include $ROOT/benches/mult_dc.spice

* -----------------------------------------------------------------------------
* Chopper drive
* -----------------------------------------------------------------------------
* chop comes from the decimator outside the IP, as a level on dvdd.
Vdvdd  dvdd 0 {dvdd}
Vchop  chop 0 0
Xdrive chop ga gb avdd dvdd 0 chop_drive

.control
set num_threads=1
optran 1 1 1 1u 500u 0

set wr_singlescale
set wr_vecnames

* dvdd level of this corner, for chop high
op
let dvdd_op = v(dvdd)
set dvdd_level = "$&dvdd_op"
set plotname = "$curplot"

* ---------------------------------------------------------------------------
* Both chopper states on 100 kOhm
* ---------------------------------------------------------------------------
* The zero point, then the +0.5 FS test point x = 0.5 V, y = 0.25 V, each with
* chop low (phase A) and high (phase B), on the grid's feedback. A chopper
* that swaps the wrong way or not at all passes at zero inputs, so the test
* point carries y. The sweeps cost about 2 s each, too much for the samples
* of mult_dc, so this nominal bench takes them.
alterparam lfb = 192.3u
reset
dc Vchop 0 $dvdd_level $dvdd_level
strcmp stale "$curplot" "$plotname"
if $stale = 0
  echo "mult_chop: chopper sweep at zero failed"
  quit 1
end
set plotname = "$curplot"
let xin    = v(xdiff)
let yin    = v(ydiff)
let chopin = v(chop) / v(dvdd)
let idiff  = i(vfp) - i(vfn)
wrdata mult_dc_chop_zero.dat xin yin chopin idiff

alter Vx dc = 0.5
alter Vy dc = 0.25
dc Vchop 0 $dvdd_level $dvdd_level
strcmp stale "$curplot" "$plotname"
if $stale = 0
  echo "mult_chop: chopper sweep at the test point failed"
  quit 1
end
set plotname = "$curplot"
let xin    = v(xdiff)
let yin    = v(ydiff)
let chopin = v(chop) / v(dvdd)
let idiff  = i(vfp) - i(vfn)
wrdata mult_dc_chop_point.dat xin yin chopin idiff
.endc
.end
