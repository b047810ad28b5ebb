chop_switch
* =============================================================================
* chop_switch.sp : on-resistance of every chopper switch
* =============================================================================

* ---------------------------------------------------------------------------
* Supplies and gates
* ---------------------------------------------------------------------------
* Gates sit at the rails, phase A to start (ga low).
Vavdd  avdd 0 {vdd}
Vga    ga   0 0
Vgb    gb   0 {vdd}

* ---------------------------------------------------------------------------
* Input chopper
* ---------------------------------------------------------------------------
* Pins held by sources. The core side takes a unit AC current and no DC, so
* its AC voltage reads the closed switch's resistance in Ohm.
Vyp    yp   0 2.30
Vyn    yn   0 2.30
Icyp   0    cyp DC 0 AC 1
Icyn   0    cyn DC 0 AC 1
Xin    yp yn cyp cyn ga gb avdd chop_in

* ---------------------------------------------------------------------------
* Output chopper
* ---------------------------------------------------------------------------
Vvgp   vgp  0 2.0
Vvgn   vgn  0 2.0
Ioutp  0    outp DC 0 AC 1
Ioutn  0    outn DC 0 AC 1
Xout   outp outn vgp vgn ga gb avdd chop_out

.control
set num_threads=1
* loop counters live in the const plot, which every analysis sees
setplot const
let supply      = 0
let phase       = 0
let step        = 0
let ypin        = 0
let ynin        = 0
let vgin        = 0

* supply level for the gates of phase B
op
let const.supply = v(avdd)
set plotname = "$curplot"
echo "phase r_cyp r_cyn r_outp r_outn" > chop_switch.dat

* ---------------------------------------------------------------------------
* Sweep of both states
* ---------------------------------------------------------------------------
* Each y pin crosses 2.00 to 2.60 V, the y range with 50 mV of common-mode
* tolerance at both ends, while the other pin runs the opposite way. The
* virtual grounds step from 1.90 to 2.10 V alongside. Each point writes the
* resistance of the closed switch on every core-side node, and
* dapwatt/chopper.py takes the largest.
let const.phase = 0
while const.phase < 2
  if const.phase = 0
    alter vga dc = 0
    alter vgb dc = $&const.supply
  else
    alter vga dc = $&const.supply
    alter vgb dc = 0
  end
  let const.step = 0
  while const.step < 7
    let const.ypin = 2.0 + 0.1 * const.step
    let const.ynin = 4.6 - const.ypin
    let const.vgin = 1.9 + 0.2 * const.step / 6
    alter vyp dc = $&const.ypin
    alter vyn dc = $&const.ynin
    alter vvgp dc = $&const.vgin
    alter vvgn dc = $&const.vgin
    ac lin 1 1 1
    strcmp stale "$curplot" "$plotname"
    if $stale = 0
      echo "chop_switch: analysis failed"
      quit 1
    end
    set plotname = "$curplot"
    let r_cyp  = mag(v(cyp))
    let r_cyn  = mag(v(cyn))
    let r_outp = mag(v(outp))
    let r_outn = mag(v(outn))
    echo "$&const.phase $&r_cyp $&r_cyn $&r_outp $&r_outn" >> chop_switch.dat
    let const.step = const.step + 1
  end
  let const.phase = const.phase + 1
end
.endc
.end
