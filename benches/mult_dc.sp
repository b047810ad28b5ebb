mult_dc
* =============================================================================
* mult_dc.sp : multiplier DC grid on the first integrator
* =============================================================================

.include $ROOT/levels/int1.spice
.include $ROOT/benches/mult_dc.spice
.include $ROOT/benches/chop_rest.spice

.control
set num_threads=1

* A multiplier with a large square term drives int1 to a rail, and the
* kit's MOS then need a longer transient operating point than the default
* 10 us of 100 ns steps to reach the grid's points. The design's own
* operating points fail the direct iteration and are found by gmin stepping,
* several seconds each, so the deck runs four analyses, each a sweep whose
* later points start from the one before: the x line, the y line, the DAC and
* the grid. The nominal deck mult_sat.sp takes the device margins.
optran 1 1 1 1u 500u 0

set wr_singlescale
set wr_vecnames

* ---------------------------------------------------------------------------
* Analysis check
* ---------------------------------------------------------------------------
* A failed analysis leaves the previous plot current, and its vectors would
* be read again as if new. Every analysis below is followed by a comparison
* of the plot name, and a run whose plot did not change stops with an error.
set plotname = "$curplot"

* ---------------------------------------------------------------------------
* x line on 1 MOhm: zero inputs and feedthrough in x
* ---------------------------------------------------------------------------
* y = 0 and x at -0.5, 0 and 0.5 V. The compensator and the tail are saved
* for the readouts at the zero point (row 1).
save all @n.xmcomp.nsg13_hv_pmos[ids] @n.xmcomp.nsg13_hv_pmos[gm]
+ @n.xmcomp.nsg13_hv_pmos[vsat] @n.xstail.xm.nsg13_hv_nmos[ids]
+ @n.xstail.xm.nsg13_hv_nmos[vsat]
dc Vx -0.5 0.5 0.5
strcmp stale "$curplot" "$plotname"
if $stale = 0
  echo "mult_dc: x line failed"
  quit 1
end
set plotname = "$curplot"
let xin   = v(xdiff)
let yin   = v(ydiff)
let idiff = i(vfp) - i(vfn)
wrdata mult_dc_xline.dat xin yin idiff

* bias outputs and compensator point at zero inputs, printed for the joining
* of the blocks
let z                 = 1
let icomp             = @n.xmcomp.nsg13_hv_pmos[ids][z]
let gmcomp            = @n.xmcomp.nsg13_hv_pmos[gm][z]
let rdeg              = (v(avdd)[z] - v(xdut.sp)[z])/icomp
let vs_v              = v(vs)[z]
let vcmc_v            = v(vcmc)[z]
let vgcm_v            = (v(vgp)[z] + v(vgn)[z])/2
let v1cm_v            = (v(v1p)[z] + v(v1n)[z])/2
let nbias_v           = v(nbias)[z]
let ndac_v            = v(ndac)[z]
let pdac_v            = v(pdac)[z]
let ntail_v           = v(ntail)[z]
let vcmi_v            = v(vcmi)[z]
let vcmo_v            = v(vcmo)[z]
let routp_v           = v(routp)[z]
let routn_v           = v(routn)[z]
let i_avdd_ua         = -i(vavdd)[z]*1e6
let i_ref_ua          = -i(vrefp)[z]*1e6
let i_tail_ua         = @n.xstail.xm.nsg13_hv_nmos[ids][z]*1e6
let i_comp_ua         = icomp*1e6
let comp_gm_ua_per_v  = gmcomp/(1 + gmcomp*rdeg)*1e6
let comp_sat_margin_v = @n.xmcomp.nsg13_hv_pmos[vsat][z]
let tail_sat_margin_v = @n.xstail.xm.nsg13_hv_nmos[vsat][z]
print vs_v vcmc_v vgcm_v v1cm_v nbias_v ndac_v pdac_v ntail_v
print vcmi_v vcmo_v routp_v routn_v i_avdd_ua i_ref_ua i_tail_ua
print i_comp_ua comp_gm_ua_per_v comp_sat_margin_v tail_sat_margin_v

* ---------------------------------------------------------------------------
* y line on 1 MOhm: feedthrough in y
* ---------------------------------------------------------------------------
* x = 0, and the line includes its own zero point.
alter Vx dc = 0
dc Vy -0.5 0.5 0.5
strcmp stale "$curplot" "$plotname"
if $stale = 0
  echo "mult_dc: y line failed"
  quit 1
end
set plotname = "$curplot"
let xin   = v(xdiff)
let yin   = v(ydiff)
let idiff = i(vfp) - i(vfn)
wrdata mult_dc_yline.dat xin yin idiff

* ---------------------------------------------------------------------------
* DAC at both bits
* ---------------------------------------------------------------------------
dc Vbit 0 1 1
strcmp stale "$curplot" "$plotname"
if $stale = 0
  echo "mult_dc: DAC sweep failed"
  quit 1
end
set plotname = "$curplot"
let bitin = v(bit)
let ioutp = i(vdp)
let ioutn = i(vdn)
wrdata mult_dc_dac.dat bitin ioutp ioutn

* ---------------------------------------------------------------------------
* 9 by 9 grid on 100 kOhm
* ---------------------------------------------------------------------------
* Vx sweeps inside Vy. The sample keeps its mismatch through the reset.
alterparam lfb = 192.3u
reset
dc Vx -0.5 0.5 0.125 Vy -0.5 0.5 0.125
strcmp stale "$curplot" "$plotname"
if $stale = 0
  echo "mult_dc: grid sweep failed"
  quit 1
end
set plotname = "$curplot"
let xin   = v(xdiff)
let yin   = v(ydiff)
let idiff = i(vfp) - i(vfn)
wrdata mult_dc_grid.dat xin yin idiff

.endc
.end
