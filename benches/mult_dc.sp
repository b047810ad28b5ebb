mult_dc
* =============================================================================
* mult_dc.sp : multiplier DC grid and bias operating point
* =============================================================================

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
Xrep  rxp rxn ryp ryn routp routn rvs 0 mult_core
Xdut  xp xn yp yn outp outn vs 0 mult_core
Xload vs outp outn vcmc ntail avdd 0 mult_load

* -----------------------------------------------------------------------------
* Inputs
* -----------------------------------------------------------------------------
* Vx and Vy carry the differential inputs x and y; the sensors outside the IP
* drive each side through 10 kOhm at the interface common modes, 1.55 V and
* 2.30 V at every corner; the tolerance rows move them by +-50 mV.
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
* int1 virtual grounds and common-mode servo
* -----------------------------------------------------------------------------
* Stand-in for int1: its OTA holds both virtual grounds at vcmi, so a buffer
* of the vcmi tap drives them and Vmp/Vmn read the current each side takes,
* positive out of the virtual ground into the multiplier side.
Egnd vgnd 0 vcmi 0 1
Vmp  vgnd outp 0
Vmn  vgnd outn 0

* Stand-in for icmfb: in the loop it moves vcmc until the virtual-ground
* common mode settles, which happens only when no common-mode current flows
* into the integrator caps. A clipped transresistance of 1 GOhm does the same
* here. The clip keeps vcmc between the rails, because far outside them the
* compensator's gate current offers a second, false balance.
Bcm  vcmc 0 v='vdd/2 - (vdd/2 - 0.05)*tanh(1e9*(i(Vmp) + i(Vmn))/(vdd/2))'

* -----------------------------------------------------------------------------
* Bias consumers
* -----------------------------------------------------------------------------
* one nbias and one pbias unit, each as a DAC half would load it
XUN  dun nbias 0 0 sg13_hv_nmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XUP  dup pbias avdd avdd sg13_hv_pmos w=8u l=8u as=2.72p ad=2.72p ps=16.68u pd=16.68u
Vun  dunh dun 0
Vup  dup dupl 0
Eun  dunh 0 vcmi 0 1
Eup  dupl 0 vcmi 0 1

* -----------------------------------------------------------------------------
* Device K
* -----------------------------------------------------------------------------
* A loose copy of the M_B stack at its zero-input gate and source voltages,
* in deep triode at 10 mV, gives K = I/(VDS*(VGS - VT)).
Eks  ks  0 vs 0 1
Vkd  kdd ks 0.01
Vkm  kdd kdm 0
Vkg  kg  0 2.30
XK1  kdm kg k1  0 sg13_hv_nmos w=14u l=9.1u as=4.76p ad=4.76p ps=28.68u pd=28.68u
XK2  k1  kg k2  0 sg13_hv_nmos w=14u l=9.1u as=4.76p ad=4.76p ps=28.68u pd=28.68u
XK3  k2  kg k3  0 sg13_hv_nmos w=14u l=9.1u as=4.76p ad=4.76p ps=28.68u pd=28.68u
XK4  k3  kg k4  0 sg13_hv_nmos w=14u l=9.1u as=4.76p ad=4.76p ps=28.68u pd=28.68u
XK5  k4  kg k5  0 sg13_hv_nmos w=14u l=9.1u as=4.76p ad=4.76p ps=28.68u pd=28.68u
XK6  k5  kg ks  0 sg13_hv_nmos w=14u l=9.1u as=4.76p ad=4.76p ps=28.68u pd=28.68u

.control
set num_threads=1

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
let vsv    = v(vs)
let itail  = @n.xload.xmt.nsg13_hv_nmos[ids]*1e6
let iunit  = i(vun)*1e6
let kdev   = i(vkm)/(0.01*(@n.xk6.nsg13_hv_nmos[vgt] - 0.005))

* bias outputs and compensator point, printed for the joining of the blocks
let icomp             = @n.xload.xmcp.nsg13_hv_pmos[ids]
let gmcomp            = @n.xload.xmcp.nsg13_hv_pmos[gm]
let rdeg              = (v(avdd) - v(xload.sp))/icomp
let vcmc_v            = v(vcmc)
let nbias_v           = v(nbias)
let pbias_v           = v(pbias)
let ntail_v           = v(ntail)
let vcmi_v            = v(vcmi)
let vcmo_v            = v(vcmo)
let routp_v           = v(routp)
let routn_v           = v(routn)
let i_pbias_ua        = i(vup)*1e6
let i_cm_na           = (i(vmp) + i(vmn))*1e9
let i_avdd_ua         = -i(vavdd)*1e6
let i_ref_ua          = -i(vrefp)*1e6
let k_device_ua       = kdev*1e6
let i_comp_ua         = icomp*1e6
let comp_gm_ua_per_v  = gmcomp/(1 + gmcomp*rdeg)*1e6
let comp_sat_margin_v = @n.xload.xmcp.nsg13_hv_pmos[vsat]
let tail_sat_margin_v = @n.xload.xmt.nsg13_hv_nmos[vsat]
print vcmc_v nbias_v pbias_v ntail_v vcmi_v vcmo_v routp_v routn_v
print i_pbias_ua i_cm_na i_avdd_ua i_ref_ua k_device_ua
print i_comp_ua comp_gm_ua_per_v comp_sat_margin_v tail_sat_margin_v
set vs_val    = "$&vsv"
set tail_val  = "$&itail"
set unit_val  = "$&iunit"
set kdev_val  = "$&kdev"

* ---------------------------------------------------------------------------
* 9 by 9 grid
* ---------------------------------------------------------------------------
* Vx sweeps inside Vy, so point 9*iy + ix holds x = -0.5 + 0.125*ix.
dc Vx -0.5 0.5 0.125 Vy -0.5 0.5 0.125
strcmp stale "$curplot" "$plotname"
if $stale = 0
  echo "mult_dc: grid sweep failed"
  quit 1
end
set plotname = "$curplot"
let ig  = i(vmp) - i(vmn)
if length(ig) <> 81
  echo "mult_dc: grid sweep stopped early"
  quit 1
end
let xy  = v(xdiff)*v(ydiff)
let di  = ig - ig[40]
let k   = mean(di*xy)/mean(xy*xy)
let fs  = k*0.25
let dev = vecmax(abs(di - k*xy))/fs*100
* feedthrough at (-0.5, 0), (0.5, 0), (0, -0.5) and (0, 0.5)
let ft  = vector(4)
let ft[0] = di[36]
let ft[1] = di[44]
let ft[2] = di[4]
let ft[3] = di[76]
let ftp = vecmax(abs(ft))/fs*100
let off = ig[40]/fs*100
let kua = k*1e6
let kratio = k/$kdev_val
set k_val   = "$&kua"
set dev_val = "$&dev"
set off_val = "$&off"
set ft_val  = "$&ftp"
set kr_val  = "$&kratio"

* signed deviation at the half-scale test points of the modulator bench
let dev_p50_p25 = (di[62] - k*xy[62])/fs*100
set dev_p50_p25_val = "$&dev_p50_p25"
let dev_p25_p50 = (di[78] - k*xy[78])/fs*100
set dev_p25_p50_val = "$&dev_p25_p50"
let dev_m50_m25 = (di[18] - k*xy[18])/fs*100
set dev_m50_m25_val = "$&dev_m50_m25"
let dev_m25_m50 = (di[2] - k*xy[2])/fs*100
set dev_m25_m50_val = "$&dev_m25_m50"
let dev_p50_m25 = (di[26] - k*xy[26])/fs*100
set dev_p50_m25_val = "$&dev_p50_m25"
let dev_p25_m50 = (di[6] - k*xy[6])/fs*100
set dev_p25_m50_val = "$&dev_p25_m50"
let dev_m50_p25 = (di[54] - k*xy[54])/fs*100
set dev_m50_p25_val = "$&dev_m50_p25"
let dev_m25_p50 = (di[74] - k*xy[74])/fs*100
set dev_m25_p50_val = "$&dev_m25_p50"

* ---------------------------------------------------------------------------
* M_A overdrive at x = +-0.55 V, y = 0
* ---------------------------------------------------------------------------
* vgt of the bottom segment, whose source is vs
alter Vy dc = 0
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
  let od[0] = @n.xdut.x1.xma6.nsg13_hv_nmos[vgt]
  let od[1] = @n.xdut.x2.xma6.nsg13_hv_nmos[vgt]
  let od[2] = @n.xdut.x3.xma6.nsg13_hv_nmos[vgt]
  let od[3] = @n.xdut.x4.xma6.nsg13_hv_nmos[vgt]
  let odmin = vecmin(od)
  set od_list = ( $od_list $&odmin )
end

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
    let sat[0] = @n.xdut.x1.xma1.nsg13_hv_nmos[vsat]
    let sat[1] = @n.xdut.x2.xma1.nsg13_hv_nmos[vsat]
    let sat[2] = @n.xdut.x3.xma1.nsg13_hv_nmos[vsat]
    let sat[3] = @n.xdut.x4.xma1.nsg13_hv_nmos[vsat]
    let satmin = vecmin(sat)
    set sat_list = ( $sat_list $&satmin )
  end
end

* ---------------------------------------------------------------------------
* Figures
* ---------------------------------------------------------------------------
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
echo "k_ua_per_v2 = $k_val"
echo "deviation_pct = $dev_val"
echo "offset_pct = $off_val"
echo "feedthrough_pct = $ft_val"
echo "vs_v = $vs_val"
echo "i_tail_ua = $tail_val"
echo "i_unit_ua = $unit_val"
echo "k_ratio = $kr_val"
* full-scale product over I_DAC = 2*I_U, which the design sets to 0.70
let mapping = $k_val*0.25/(2*$unit_val)
echo "dac_mapping = $&mapping"
echo "ma_overdrive_v = $&odmin"
echo "ma_sat_margin_v = $&satmin"
echo "dev_p50_p25_pct = $dev_p50_p25_val"
echo "dev_p25_p50_pct = $dev_p25_p50_val"
echo "dev_m50_m25_pct = $dev_m50_m25_val"
echo "dev_m25_m50_pct = $dev_m25_m50_val"
echo "dev_p50_m25_pct = $dev_p50_m25_val"
echo "dev_p25_m50_pct = $dev_p25_m50_val"
echo "dev_m50_p25_pct = $dev_m50_p25_val"
echo "dev_m25_p50_pct = $dev_m25_p50_val"
.endc
.end
