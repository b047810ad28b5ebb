mult_sat
* =============================================================================
* mult_sat.sp : overdrive and saturation margin of M_A in the loaded core
* =============================================================================

.include $ROOT/levels/int1.spice
.include $ROOT/benches/mult_dc.spice
.include $ROOT/benches/chop_rest.spice

.control
set num_threads=1
optran 1 1 1 1u 500u 0

set wr_singlescale
set wr_vecnames
set plotname = "$curplot"

* ---------------------------------------------------------------------------
* M_A overdrive at x = +-0.55 V
* ---------------------------------------------------------------------------
* vgt of the bottom segment of M_A in each cell, whose source is vs, on the
* 1 MOhm feedback of the x line; benches/mult_dc_post.py takes the least.
save all @n.xsb1.xm.nsg13_hv_nmos[vgt] @n.xsb2.xm.nsg13_hv_nmos[vgt]
+ @n.xsb3.xm.nsg13_hv_nmos[vgt] @n.xsb4.xm.nsg13_hv_nmos[vgt]
dc Vx -0.55 0.55 1.1
strcmp stale "$curplot" "$plotname"
if $stale = 0
  echo "mult_sat: overdrive points failed"
  quit 1
end
set plotname = "$curplot"
let xin  = v(xdiff)
let yin  = v(ydiff)
let vgt1 = @n.xsb1.xm.nsg13_hv_nmos[vgt]
let vgt2 = @n.xsb2.xm.nsg13_hv_nmos[vgt]
let vgt3 = @n.xsb3.xm.nsg13_hv_nmos[vgt]
let vgt4 = @n.xsb4.xm.nsg13_hv_nmos[vgt]
wrdata mult_dc_overdrive.dat xin yin vgt1 vgt2 vgt3 vgt4

* ---------------------------------------------------------------------------
* M_A saturation margin at x = y = +-0.55 V
* ---------------------------------------------------------------------------
* VDS - VDSAT of the top segment, which pinches off first and so carries the
* margin of the whole stack, on the 100 kOhm feedback of the grid. x and y
* step by 0.55 V, and the four corners of the 3 by 3 sweep are the points.
alterparam lfb = 192.3u
reset
save all @n.xst1.xm.nsg13_hv_nmos[vsat] @n.xst2.xm.nsg13_hv_nmos[vsat]
+ @n.xst3.xm.nsg13_hv_nmos[vsat] @n.xst4.xm.nsg13_hv_nmos[vsat]
dc Vx -0.55 0.55 0.55 Vy -0.55 0.55 0.55
strcmp stale "$curplot" "$plotname"
if $stale = 0
  echo "mult_sat: saturation sweep failed"
  quit 1
end
set plotname = "$curplot"
let xin   = v(xdiff)
let yin   = v(ydiff)
let vsat1 = @n.xst1.xm.nsg13_hv_nmos[vsat]
let vsat2 = @n.xst2.xm.nsg13_hv_nmos[vsat]
let vsat3 = @n.xst3.xm.nsg13_hv_nmos[vsat]
let vsat4 = @n.xst4.xm.nsg13_hv_nmos[vsat]
wrdata mult_dc_sat.dat xin yin vsat1 vsat2 vsat3 vsat4
.endc
.end
