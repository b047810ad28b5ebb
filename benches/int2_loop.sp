* int2_loop.sp : loop gains of the second integrator, Middlebrook double injection

* Each loop is broken in place and measured twice, once with a series voltage
* and once with a shunt current, both at the same point, and the return ratio
* is T = (Tv*Ti - 1)/(Tv + Ti + 2). The differential loop is broken between the
* OTA outputs and the feedback network (antiphase sources), and the OTA's own
* CMFB loop across the series resistor XRst into the sense gate inside the
* OTA. That one has no port, so its voltage injection is a floating current
* across XRst (the Norton form of a series source), scaled by a copy of it.

.include $ROOT/levels/int2.spice

* ---------------------------------------------------------------------------
* Supply, bias and input
* ---------------------------------------------------------------------------

* bias cell and its replica core, from the reference
Vavdd  avdd 0 {vdd}
Vrefp  refp 0 2.55
Vrefn  refn 0 1.35
Xbias  refp refn rxp rxn ryp ryn routp routn rvs nbias pbias ndac pdac ntail vcmi vcmo avdd 0 bias
Xrep   rxp rxn ryp ryn routp routn rvs 0 mult_core

* int1 stand-in, a low-impedance output at its common mode
V1p    v1p 0 1.5
V1n    v1n 0 1.5

* ---------------------------------------------------------------------------
* Device under test and its breaks
* ---------------------------------------------------------------------------

Xdut   v1p v1n oap oan v2p v2n vcmo nbias avdd 0 int2_core

* differential break, plus side on the load
Vzp    v2p oap      dc 0 ac 0
Vzn    v2n oan      dc 0 ac 0 180
Izp    0   v2p      dc 0 ac 0
Izn    0   v2n      dc 0 ac 0 180

* OTA CMFB break across XRst
Iqv    xdut.xota.cms xdut.xota.cmg dc 0 ac 0
Iqi    0             xdut.xota.cmg dc 0 ac 0
Vrst   nrst 0 1
XRref  nrst 0 0 rppd w=1u l=7.8u

* ---------------------------------------------------------------------------
* Load
* ---------------------------------------------------------------------------

* comparator stand-in, 300 fF per side for the StrongARM input pair gates
Ccmpp  v2p 0 300f
Ccmpn  v2n 0 300f

* The modulator sets the DC state of v2 through the loop. Here 10 MOhm across
* each feedback branch does it, and affects the loop only below about 2 kHz.
Rdcp   v2n xdut.g2p 10meg
Rdcn   v2p xdut.g2n 10meg

.control
set num_threads=1
op
let rstop = 1 / abs(i(Vrst))
let vgcm = (v(xdut.g2p) + v(xdut.g2n)) / 2
let v2cm = (v(v2p) + v(v2n)) / 2
let iota = -i(Vavdd) - 5u
echo "op: virtual grounds $&vgcm V, outputs $&v2cm V, int2 supply $&iota A"

* ---------------------------------------------------------------------------
* Four injections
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

let iq = 1 / op1.rstop
alter @Iqv[acmag] = iq
ac dec 40 10 1g
alter @Iqv[acmag] = 0
alter @Iqi[acmag] = 1
ac dec 40 10 1g

* ---------------------------------------------------------------------------
* Return ratios
* ---------------------------------------------------------------------------

let tv  = -(ac1.v(oap) - ac1.v(oan)) / (ac1.v(v2p) - ac1.v(v2n))
let ia  = ac2.i(Vzn) - ac2.i(Vzp)
let ti  = -ia / (ia + 1)
let tdm = (tv*ti - 1) / (tv + ti + 2)

let tv   = -(ac3.v(xdut.xota.cmg) - 1) / ac3.v(xdut.xota.cmg)
let ia   = (ac4.v(xdut.xota.cms) - ac4.v(xdut.xota.cmg)) / op1.rstop
let ti   = -ia / (ia + 1)
let tocm = (tv*ti - 1) / (tv + ti + 2)
let freq = real(ac4.frequency)

* ---------------------------------------------------------------------------
* Crossings
* ---------------------------------------------------------------------------

* Every crossing of |T| = 1 counts, and a loop keeps its worst margin. A loop
* with no crossing leaves its margin at -1000, which is never printed.
let pmv = vector(2)
let ugv = vector(2)
let k = 0
foreach loop tdm tocm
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

* dc_gain_db is the differential loop gain at 10 Hz, where the DC path
* already lowers it
let dcg = db(mag(tdm[0]))
let pm_deg = pmv[0]
let ugf_mhz = ugv[0] / 1e6
let cm_ota = pmv[1]
let ug_ota = ugv[1]
echo "ota cmfb loop: margin $&cm_ota deg at $&ug_ota Hz"

if pm_deg gt -999
  echo "pm_deg = $&pm_deg"
  echo "ugf_mhz = $&ugf_mhz"
end
if cm_ota gt -999
  let cm_pm_deg = cm_ota
  echo "cm_pm_deg = $&cm_pm_deg"
end
echo "dc_gain_db = $&dcg"
.endc

.end
