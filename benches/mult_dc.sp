mult_dc
* =============================================================================
* mult_dc.sp : multiplier DC grid on the first integrator
* =============================================================================

.include $ROOT/levels/int1.spice

* -----------------------------------------------------------------------------
* Supplies and reference
* -----------------------------------------------------------------------------
Vavdd avdd 0 {vdd}
Vrefp refp 0 2.55
Vrefn refn 0 1.35

* -----------------------------------------------------------------------------
* Blocks as the loop has them
* -----------------------------------------------------------------------------
Xbias refp refn rxp rxn ryp ryn routp routn rvs nbias pbias ndac pdac ntail vcmi vcmo avdd 0 bias
Xrep  rxp rxn ryp ryn routp routn rvs 0 mult_replica
Xdut  xp xn yp yn vgp vgn vs vcmc avdd 0 mult_core
Xtail vs ntail 0 mult_tail
Xint1 vgp vgn v1p v1n vcmi vcmo vcmc nbias avdd 0 int1

* -----------------------------------------------------------------------------
* Inputs
* -----------------------------------------------------------------------------
* Vx and Vy carry the differential inputs x and y. The sensors outside the IP
* drive each side through 10 kOhm at the interface common modes, 1.55 V and
* 2.30 V at every corner, and the tolerance rows move them by +-50 mV.
.param xcm=1.55 ycm=2.30
Vx   xdiff 0 0
Vy   ydiff 0 0
Exp  xsp 0 vol='xcm+v(xdiff)/2'
Exn  xsn 0 vol='xcm-v(xdiff)/2'
Eyp  ysp 0 vol='ycm+v(ydiff)/2'
Eyn  ysn 0 vol='ycm-v(ydiff)/2'
Rxp  xsp xp 10k
Rxn  xsn xn 10k
Ryp  ysp yp 10k
Ryn  ysn yn 10k

* -----------------------------------------------------------------------------
* DC feedback across C1
* -----------------------------------------------------------------------------
* Two rppd segments a side close int1 at DC, about 1 MOhm for the zero-input
* and feedthrough points and about 100 kOhm for the grid (lfb is set again
* before the grid). Vfp and Vfn read the current that each side takes from
* its virtual ground, which is the multiplier's less its compensator's.
.param lfb=1923u
Vfp  v1n fp0 0
XRp1 fp0 fp1 0 rppd w=1u l={lfb}
XRp2 fp1 vgp 0 rppd w=1u l={lfb}
Vfn  v1p fn0 0
XRn1 fn0 fn1 0 rppd w=1u l={lfb}
XRn2 fn1 vgn 0 rppd w=1u l={lfb}

* -----------------------------------------------------------------------------
* DAC
* -----------------------------------------------------------------------------
* The real DAC on its own bias outputs gives I_DAC for the mapping. Its
* differential current would drive the open loop to a rail, so its outputs
* are held at 2.0 V, the virtual-ground common mode, as in dac_op, and Vdp
* and Vdn read the current that each output delivers. Eq and Eqb stand in
* for the comparator's drivers, and Vbit selects the bit.
Vbit bit 0 0
Eq   q  0 vol='vdd*v(bit)'
Eqb  qb 0 vol='vdd*(1 - v(bit))'
Vdp  dacp 0 2.0
Vdn  dacn 0 2.0
Xdac q qb dacp dacn ndac pdac avdd 0 dac

* -----------------------------------------------------------------------------
* Sense copies
* -----------------------------------------------------------------------------
* Extraction renames the devices of the drawn mult_core, so the deck reads
* device figures from unloaded copies whose terminals follow the block's
* nets: M_A segment 8 of each cell (source on vs) for the overdrive, segment
* 1 (drain on da) for the saturation margin, and the compensator PMOS. Under
* mismatch a copy draws its own sample, so these figures are nominal ones.
.subckt sense_nmos d g s
Ed dc 0 d 0 1
Eg gc 0 g 0 1
Es sc 0 s 0 1
XM dc gc sc 0 sg13_hv_nmos w=20u l=9.75u ng=1
.ends sense_nmos
Xsb1 xdut.a1_7 xp vs sense_nmos
Xsb2 xdut.a2_7 xn vs sense_nmos
Xsb3 xdut.a3_7 xn vs sense_nmos
Xsb4 xdut.a4_7 xp vs sense_nmos
Xst1 xdut.da1 xp xdut.a1_1 sense_nmos
Xst2 xdut.da2 xn xdut.a2_1 sense_nmos
Xst3 xdut.da3 xn xdut.a3_1 sense_nmos
Xst4 xdut.da4 xp xdut.a4_1 sense_nmos
Ecd  cd 0 vgp 0 1
Ecg  cg 0 vcmc 0 1
Ecs  cs 0 xdut.sp 0 1
Ecb  cb 0 avdd 0 1
XMcomp cd cg cs cb sg13_hv_pmos w=1200u l=5u ng=24

.control
set num_threads=1

* A multiplier with a large square term drives int1 to a rail, and the
* kit's MOS then need a longer transient operating point than the default
* 10 us of 100 ns steps to reach the grid's points.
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
* Zero inputs
* ---------------------------------------------------------------------------
op
strcmp stale "$curplot" "$plotname"
if $stale = 0
  echo "mult_dc: operating point at zero inputs failed"
  quit 1
end
set plotname = "$curplot"

* bias outputs and compensator point, printed for the joining of the blocks
let icomp             = @n.xmcomp.nsg13_hv_pmos[ids]
let gmcomp            = @n.xmcomp.nsg13_hv_pmos[gm]
let rdeg              = (v(avdd) - v(xdut.sp))/icomp
let vs_v              = v(vs)
let vcmc_v            = v(vcmc)
let vgcm_v            = (v(vgp) + v(vgn))/2
let v1cm_v            = (v(v1p) + v(v1n))/2
let nbias_v           = v(nbias)
let ndac_v            = v(ndac)
let pdac_v            = v(pdac)
let ntail_v           = v(ntail)
let vcmi_v            = v(vcmi)
let vcmo_v            = v(vcmo)
let routp_v           = v(routp)
let routn_v           = v(routn)
let i_avdd_ua         = -i(vavdd)*1e6
let i_ref_ua          = -i(vrefp)*1e6
let i_tail_ua         = @n.xtail.xmt.nsg13_hv_nmos[ids]*1e6
let i_comp_ua         = icomp*1e6
let comp_gm_ua_per_v  = gmcomp/(1 + gmcomp*rdeg)*1e6
let comp_sat_margin_v = @n.xmcomp.nsg13_hv_pmos[vsat]
let tail_sat_margin_v = @n.xtail.xmt.nsg13_hv_nmos[vsat]
print vs_v vcmc_v vgcm_v v1cm_v nbias_v ndac_v pdac_v ntail_v
print vcmi_v vcmo_v routp_v routn_v i_avdd_ua i_ref_ua i_tail_ua
print i_comp_ua comp_gm_ua_per_v comp_sat_margin_v tail_sat_margin_v

* ---------------------------------------------------------------------------
* Feedthrough lines
* ---------------------------------------------------------------------------
* Each line holds the other input at zero and includes its own zero point.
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
* M_A overdrive at x = +-0.55 V, y = 0
* ---------------------------------------------------------------------------
* vgt of the bottom segment, whose source is vs
set od_list = ( )
foreach xval 0.55 -0.55
  alter Vx dc = $xval
  op
  strcmp stale "$curplot" "$plotname"
  if $stale = 0
    echo "mult_dc: operating point at x = $xval failed"
    quit 1
  end
  set plotname = "$curplot"
  let od = vector(4)
  let od[0] = @n.xsb1.xm.nsg13_hv_nmos[vgt]
  let od[1] = @n.xsb2.xm.nsg13_hv_nmos[vgt]
  let od[2] = @n.xsb3.xm.nsg13_hv_nmos[vgt]
  let od[3] = @n.xsb4.xm.nsg13_hv_nmos[vgt]
  let odmin = vecmin(od)
  set od_list = ( $od_list $&odmin )
end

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

* ---------------------------------------------------------------------------
* M_A saturation margin at x = y = +-0.55 V
* ---------------------------------------------------------------------------
* VDS - VDSAT of the top segment, which pinches off first and so carries the
* margin of the whole stack
set sat_list = ( )
foreach xval 0.55 -0.55
  foreach yval 0.55 -0.55
    alter Vx dc = $xval
    alter Vy dc = $yval
    op
    strcmp stale "$curplot" "$plotname"
    if $stale = 0
      echo "mult_dc: operating point at x = $xval, y = $yval failed"
      quit 1
    end
    set plotname = "$curplot"
    let sat = vector(4)
    let sat[0] = @n.xst1.xm.nsg13_hv_nmos[vsat]
    let sat[1] = @n.xst2.xm.nsg13_hv_nmos[vsat]
    let sat[2] = @n.xst3.xm.nsg13_hv_nmos[vsat]
    let sat[3] = @n.xst4.xm.nsg13_hv_nmos[vsat]
    let satmin = vecmin(sat)
    set sat_list = ( $sat_list $&satmin )
  end
end

* ---------------------------------------------------------------------------
* Device readouts
* ---------------------------------------------------------------------------
* The grid figures come from benches/mult_dc_post.py.
let odv = vector(2)
let odv[0] = $od_list[1]
let odv[1] = $od_list[2]
let odmin = vecmin(odv)
let satv = vector(4)
let satv[0] = $sat_list[1]
let satv[1] = $sat_list[2]
let satv[2] = $sat_list[3]
let satv[3] = $sat_list[4]
let satmin = vecmin(satv)
echo "ma_overdrive_v = $&odmin"
echo "ma_sat_margin_v = $&satmin"
.endc
.end
