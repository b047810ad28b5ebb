* int1_loop.sp : loop gains of the first integrator, Middlebrook double injection

* Each loop is broken in place and measured twice, once with a series voltage
* and once with a shunt current, both at the same point, and the return ratio
* is T = (Tv*Ti - 1)/(Tv + Ti + 2). The differential loop is broken between the
* OTA outputs and the C1 plates (antiphase sources), the icmfb loop at vcmc
* before the compensator gates, and the OTA's own CMFB loop across the series
* resistor XRst into the sense gate inside the OTA. The last one has no port,
* so its voltage injection is a floating current across XRst (the Norton form
* of a series source), scaled by a copy of that resistor.

.include $ROOT/levels/int1.spice

* ---------------------------------------------------------------------------
* Supply and bias
* ---------------------------------------------------------------------------

* bias cell and its replica core, from the reference
Vavdd  avdd 0 {vdd}
Vrefp  refp 0 2.55
Vrefn  refn 0 1.35
Xbias  refp refn rxp rxn ryp ryn routp routn rvs nbias pbias ndac pdac ntail vcmi vcmo avdd 0 bias
Xrep   rxp rxn ryp ryn routp routn rvs 0 mult_core

* ---------------------------------------------------------------------------
* Device under test and its breaks
* ---------------------------------------------------------------------------

* own supply source to read the int1 current
Vaint  avdd_int 0 {vdd}
Xdut   vgp vgn oap oan v1p v1n vcmi vcmo vcmc_drv nbias avdd_int 0 int1_core

* differential break, plus side on the load
Vzp    v1p oap      dc 0 ac 0
Vzn    v1n oan      dc 0 ac 0 180
Izp    0   v1p      dc 0 ac 0
Izn    0   v1n      dc 0 ac 0 180

* icmfb break
Vzc    vcmc vcmc_drv dc 0 ac 0
Izc    0    vcmc     dc 0 ac 0

* OTA CMFB break across XRst
Iqv    xdut.xota.cms xdut.xota.cmg dc 0 ac 0
Iqi    0             xdut.xota.cmg dc 0 ac 0
Vrst   nrst 0 1
XRref  nrst 0 0 rppd w=1u l=7.8u

* ---------------------------------------------------------------------------
* Load as the modulator has it
* ---------------------------------------------------------------------------

* multiplier at zero inputs with its tail and compensators
Vxp    xp 0 1.55
Vxn    xn 0 1.55
Vyp    yp 0 2.30
Vyn    yn 0 2.30
Xcore  xp xn yp yn vgp vgn vs 0 mult_core
Xload  vs vgp vgn vcmc ntail avdd 0 mult_load

* dac stand-in, its drain capacitance only; the cell at a fixed bit would
* put 10 uA of differential current on C1 with no loop to return it
XCdp   vgp 0 cparasitic c=0.5p
XCdn   vgn 0 cparasitic c=0.5p

* int2 input resistors into its virtual grounds, taken as AC ground
XR2p   v1p g2 0 rppd w=1u l=485u
XR2n   v1n g2 0 rppd w=1u l=485u
Vg2    g2 0 1.5

* The modulator sets the DC state of v1 through the DAC. Here 100 MOhm across
* each C1 does it, and affects the loop only below about 100 Hz.
Rdcp   v1n vgp 100meg
Rdcn   v1p vgn 100meg

.control
set num_threads=1
op
let rstop = 1 / abs(i(Vrst))
let vgcm = (v(vgp) + v(vgn)) / 2
let v1cm = (v(v1p) + v(v1n)) / 2
let vcmc_op = v(vcmc)
let iint1 = -i(Vaint)
echo "op: virtual grounds $&vgcm V, outputs $&v1cm V, vcmc $&vcmc_op V, int1 supply $&iint1 A"

* ---------------------------------------------------------------------------
* Six injections
* ---------------------------------------------------------------------------

alter @Vzp[acmag] = 0.5
alter @Vzn[acmag] = 0.5
ac dec 40 10 1g
alter @Vzp[acmag] = 0
alter @Vzn[acmag] = 0
alter @Izp[acmag] = 0.5
alter @Izn[acmag] = 0.5
ac dec 40 10 1g
alter @Izp[acmag] = 0
alter @Izn[acmag] = 0

alter @Vzc[acmag] = 1
ac dec 40 10 1g
alter @Vzc[acmag] = 0
alter @Izc[acmag] = 1
ac dec 40 10 1g
alter @Izc[acmag] = 0

let iq = 1 / op1.rstop
alter @Iqv[acmag] = iq
ac dec 40 10 1g
alter @Iqv[acmag] = 0
alter @Iqi[acmag] = 1
ac dec 40 10 1g

* ---------------------------------------------------------------------------
* Return ratios
* ---------------------------------------------------------------------------

let tv  = -(ac1.v(oap) - ac1.v(oan)) / (ac1.v(v1p) - ac1.v(v1n))
let ia  = ac2.i(Vzn) - ac2.i(Vzp)
let ti  = -ia / (ia + 1)
let tdm = (tv*ti - 1) / (tv + ti + 2)

let tv   = -ac3.v(vcmc_drv) / ac3.v(vcmc)
let ia   = -ac4.i(Vzc)
let ti   = -ia / (ia + 1)
let ticm = (tv*ti - 1) / (tv + ti + 2)

let tv   = -(ac5.v(xdut.xota.cmg) - 1) / ac5.v(xdut.xota.cmg)
let ia   = (ac6.v(xdut.xota.cms) - ac6.v(xdut.xota.cmg)) / op1.rstop
let ti   = -ia / (ia + 1)
let tocm = (tv*ti - 1) / (tv + ti + 2)
let freq = real(ac6.frequency)

* ---------------------------------------------------------------------------
* Crossings
* ---------------------------------------------------------------------------

* Every crossing of |T| = 1 counts, and a loop keeps its worst margin. A loop
* with no crossing leaves its margin at -1000, which is never printed.
let pmv = vector(3)
let ugv = vector(3)
let k = 0
foreach loop tdm ticm tocm
  let tm = mag($loop)
  let tp = cph($loop) * 180 / pi
  let n = length(tm)
  let pm = -1000
  let ug = 0
  let j = 1
  while j < n
    let m0 = tm[j-1]
    let m1 = tm[j]
    if ((m0 - 1) * (m1 - 1)) le 0
      if m0 ne m1
        let x = ln(m0) / (ln(m0) - ln(m1))
        let p = tp[j-1] + x * (tp[j] - tp[j-1]) + 180
        let p = p - 360 * floor((p + 180) / 360)
        if pm lt -999
          let pm = p
        end
        if p lt pm
          let pm = p
        end
        let ug = exp(ln(freq[j-1]) + x * (ln(freq[j]) - ln(freq[j-1])))
      end
    end
    let j = j + 1
  end
  let pmv[k] = pm
  let ugv[k] = ug
  let k = k + 1
end

* dc_gain_db is the differential loop gain at 10 Hz, above the DC path
let dcg = db(mag(tdm[0]))
let pm_deg = pmv[0]
let ugf_mhz = ugv[0] / 1e6
let cm_icm = pmv[1]
let cm_ota = pmv[2]
let ug_icm = ugv[1]
let ug_ota = ugv[2]
echo "icmfb loop: margin $&cm_icm deg at $&ug_icm Hz"
echo "ota cmfb loop: margin $&cm_ota deg at $&ug_ota Hz"

if pm_deg gt -999
  echo "pm_deg = $&pm_deg"
  echo "ugf_mhz = $&ugf_mhz"
end
if (cm_icm gt -999) and (cm_ota gt -999)
  let cm_pm_deg = cm_icm
  if cm_ota lt cm_icm
    let cm_pm_deg = cm_ota
  end
  echo "cm_pm_deg = $&cm_pm_deg"
end
echo "dc_gain_db = $&dcg"
.endc

.end
