chop_edge
* =============================================================================
* chop_edge.sp : gate drive overlap, delay and charge of the chop edges
* =============================================================================

* ---------------------------------------------------------------------------
* Supplies and chop
* ---------------------------------------------------------------------------
* chop rises at 0.2 us and falls at 1.2 us, with 1 ns edges on the dvdd level.
Vavdd  avdd 0 {vdd}
Vdvdd  dvdd 0 {dvdd}
Vchop  chop 0 PULSE(0 {dvdd} 0.2u 1n 1n 1u 10u)
Xdrive chop ga gb avdd dvdd 0 chop_drive

* ---------------------------------------------------------------------------
* Input chopper
* ---------------------------------------------------------------------------
* y at +0.5 V through the 10 kOhm sensor sources, each core-side node loaded
* with the 7 pF of the core's y gates.
Vsyp   syp  0 2.55
Vsyn   syn  0 2.05
Rsyp   syp  yp  10k
Rsyn   syn  yn  10k
Xin    yp yn cyp cyn ga gb avdd chop_in
Ccyp   cyp  0 7p
Ccyn   cyn  0 7p

* ---------------------------------------------------------------------------
* Output chopper
* ---------------------------------------------------------------------------
* Sources at 2.0 V stand in for the virtual grounds. The core side sinks
* 10 uA on each side through 1 pF, its drain capacitance and wiring. Equal
* sinks keep the signal out of the edge charge, which is the switches' own.
.param icore = 10u
Vvgp   vgp  0 2.0
Vvgn   vgn  0 2.0
Xout   outp outn vgp vgn ga gb avdd chop_out
Ioutp  outp 0 {icore}
Ioutn  outn 0 {icore}
Coutp  outp 0 1p
Coutn  outn 0 1p

.control
set num_threads=1
save v(dvdd) v(chop) v(ga) v(gb) i(vvgp) i(vvgn)
* The 10 ns step limit gives the figures of a 0.1 ns limit within 0.01 ns
* and 0.01 fC with a fortieth of the time points.
tran 0.1n 1.8u 0 10n

* ---------------------------------------------------------------------------
* Delay and overlap
* ---------------------------------------------------------------------------
* A gate counts as closed below 1.0 V, at least 1 V under the lowest switched
* level of 2.0 V, which covers VT with body effect. The overlap runs from the
* falling gate of the pair that closes to the rising gate of the pair that
* opens, each time under 1.0 V, so a positive figure means that both pairs
* conduct and no node floats.
meas tran dvdd_level find v(dvdd) at=0.1u
let half = dvdd_level / 2
meas tran t_chop_rise when v(chop)=$&half rise=1
meas tran t_chop_fall when v(chop)=$&half fall=1
meas tran t_gb_make  when v(gb)=1.0 fall=1
meas tran t_ga_break when v(ga)=1.0 rise=1
meas tran t_ga_make  when v(ga)=1.0 fall=1
meas tran t_gb_break when v(gb)=1.0 rise=1

let overlap_rise = (t_ga_break - t_gb_make) * 1e9
let overlap_fall = (t_gb_break - t_ga_make) * 1e9
let overlap_min = overlap_rise
if overlap_fall < overlap_min
  let overlap_min = overlap_fall
end
let delay_rise = (t_ga_break - t_chop_rise) * 1e9
let delay_fall = (t_gb_break - t_chop_fall) * 1e9
let delay_make_rise = (t_gb_make - t_chop_rise) * 1e9
let delay_make_fall = (t_ga_make - t_chop_fall) * 1e9
let delay_max = delay_rise
if delay_fall > delay_max
  let delay_max = delay_fall
end

* ---------------------------------------------------------------------------
* Charge of each edge
* ---------------------------------------------------------------------------
* Source current integrated from 20 ns before to 500 ns after each chop edge,
* seven time constants of the y nodes, with the sink's steady 10 uA added
* back. Positive charge enters the source.
meas tran q_p_rise integ i(vvgp) from=0.18u to=0.7u
meas tran q_n_rise integ i(vvgn) from=0.18u to=0.7u
meas tran q_p_fall integ i(vvgp) from=1.18u to=1.7u
meas tran q_n_fall integ i(vvgn) from=1.18u to=1.7u
let steady = 10e-6 * 0.52e-6
let qp_rise = (q_p_rise + steady) * 1e15
let qn_rise = (q_n_rise + steady) * 1e15
let qp_fall = (q_p_fall + steady) * 1e15
let qn_fall = (q_n_fall + steady) * 1e15
let qdiff_rise = qp_rise - qn_rise
let qdiff_fall = qp_fall - qn_fall
let qdiff_max = abs(qdiff_rise)
if abs(qdiff_fall) > qdiff_max
  let qdiff_max = abs(qdiff_fall)
end
let qside_max = abs(qp_rise)
if abs(qn_rise) > qside_max
  let qside_max = abs(qn_rise)
end
if abs(qp_fall) > qside_max
  let qside_max = abs(qp_fall)
end
if abs(qn_fall) > qside_max
  let qside_max = abs(qn_fall)
end

* ---------------------------------------------------------------------------
* Figures
* ---------------------------------------------------------------------------
echo "overlap_rise_ns = $&overlap_rise"
echo "overlap_fall_ns = $&overlap_fall"
echo "overlap_min_ns = $&overlap_min"
echo "delay_make_rise_ns = $&delay_make_rise"
echo "delay_make_fall_ns = $&delay_make_fall"
echo "delay_break_rise_ns = $&delay_rise"
echo "delay_break_fall_ns = $&delay_fall"
echo "delay_max_ns = $&delay_max"
echo "qdiff_rise_fc = $&qdiff_rise"
echo "qdiff_fall_fc = $&qdiff_fall"
echo "qdiff_max_fc = $&qdiff_max"
echo "qside_max_fc = $&qside_max"
.endc
.end
