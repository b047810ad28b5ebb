* comp_delay.sp : comparator clock-to-q delay, decisions and supply current

* ---------------------------------------------------------------------------
* Supplies and clock
* ---------------------------------------------------------------------------
* The DAC and its bias stand-in run from their own source, so the supply
* figures count the comparator and its drive into the DAC gates only.
Vavdd  avdd   0 {vdd}
Vdvdd  dvdd   0 {dvdd}
Vdac   avdd_dac 0 {vdd}
Vclk   clk_s  0 PULSE(0 {dvdd} 0.5u 5n 5n 495n 1u)
Rclk   clk_s  clk 50

* ---------------------------------------------------------------------------
* Inputs
* ---------------------------------------------------------------------------
* Stand-in for the second-integrator outputs at 1.5 V common mode, 1 kOhm each.
* One case per clock, changed 0.4 us before its edge:
*   edge at 0.5 us   +1 V      (sets a known state)
*   edge at 1.5 us   -5 mV
*   edge at 2.5 us   +5 mV
*   edge at 3.5 us   -1 V
*   edge at 4.5 us   +1 V
*   edge at 5.5 us   -5 mV     (after the large case)
*   edge at 6.5 us   +5 mV
Vinp   inp_s  0 PWL(0 2.0    1.1u 2.0    1.105u 1.4975 2.1u 1.4975 2.105u 1.5025
+                  3.1u 1.5025 3.105u 1.0    4.1u 1.0    4.105u 2.0    5.1u 2.0
+                  5.105u 1.4975 6.1u 1.4975 6.105u 1.5025)
Vinn   inn_s  0 PWL(0 1.0    1.1u 1.0    1.105u 1.5025 2.1u 1.5025 2.105u 1.4975
+                  3.1u 1.4975 3.105u 2.0    4.1u 2.0    4.105u 1.0    5.1u 1.0
+                  5.105u 1.5025 6.1u 1.5025 6.105u 1.4975)
Rinp   inp_s  inp 1k
Rinn   inn_s  inn 1k

* ---------------------------------------------------------------------------
* Device under test and its loads
* ---------------------------------------------------------------------------
Xdut   inp inn clk q qb bit avdd dvdd 0 comp
XCbit  bit    0 cparasitic c=5f

* DAC as the q/qb load, outputs held at the int1 virtual-ground level. Ideal
* 5 uA into diode-connected unit devices stands in for the bias cell.
Voutp  outp   0 2.0
Voutn  outn   0 2.0
Inb    avdd_dac nbias 5u
XNU    nbias  nbias 0        0        sg13_hv_nmos w=2u l=8u ng=1 as=0.68p ad=0.68p ps=4.68u  pd=4.68u
Ipb    pbias  0     5u
XPU    pbias  pbias avdd_dac avdd_dac sg13_hv_pmos w=8u l=8u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
Xdac   q qb outp outn nbias pbias avdd_dac 0 dac

.control
set num_threads=1
save clk q qb bit avdd dvdd vavdd#branch vdvdd#branch
tran 0.1n 7.5u 0 0.5n

let vddv  = mean(v(avdd))
let dvddv = mean(v(dvdd))
let half  = vddv/2
let dhalf = dvddv/2

* delay per edge, q and qb, edges 2 to 7
* A failed meas keeps its old value, so each starts from -1.
let dmax = 0
let dmiss = 0
let k = 1
while k <= 6
  let tfrom = (k + 0.4)*1e-6
  let dq = -1
  let dqb = -1
  meas tran dq  TRIG v(clk) VAL=$&dhalf RISE=1 TD=$&tfrom TARG v(q)  VAL=$&half CROSS=1 TD=$&tfrom
  meas tran dqb TRIG v(clk) VAL=$&dhalf RISE=1 TD=$&tfrom TARG v(qb) VAL=$&half CROSS=1 TD=$&tfrom
  if dq < 0
    let dmiss = 1
  end
  if dqb < 0
    let dmiss = 1
  end
  if dq > dmax
    let dmax = dq
  end
  if dqb > dmax
    let dmax = dqb
  end
  let k = k + 1
end

* decision held from 50 ns after each edge to the next edge
let ok = 1 - dmiss
let k = 0
while k <= 6
  let tstart = (k + 0.5)*1e-6 + 50e-9
  let tstop  = (k + 1.5)*1e-6
  if k = 6
    let tstop = 7.49e-6
  end
  let want = 1 - (k - 2*floor(k/2))
  meas tran qmin  MIN v(q)   FROM=$&tstart TO=$&tstop
  meas tran qmax  MAX v(q)   FROM=$&tstart TO=$&tstop
  meas tran qbmin MIN v(qb)  FROM=$&tstart TO=$&tstop
  meas tran qbmax MAX v(qb)  FROM=$&tstart TO=$&tstop
  meas tran bmin  MIN v(bit) FROM=$&tstart TO=$&tstop
  meas tran bmax  MAX v(bit) FROM=$&tstart TO=$&tstop
  if want = 1
    if qmin < 0.9*vddv
      let ok = 0
    end
    if qbmax > 0.1*vddv
      let ok = 0
    end
    if bmin < 0.9*dvddv
      let ok = 0
    end
  else
    if qmax > 0.1*vddv
      let ok = 0
    end
    if qbmin < 0.9*vddv
      let ok = 0
    end
    if bmax > 0.1*dvddv
      let ok = 0
    end
  end
  let k = k + 1
end

* supply current over seven whole clocks
meas tran iavdd AVG i(vavdd) FROM=0.4u TO=7.4u
meas tran idvdd AVG i(vdvdd) FROM=0.4u TO=7.4u

let delay_ns = dmax*1e9
let i_avg_ua = -(iavdd + idvdd)*1e6
echo "delay_ns = $&delay_ns"
echo "decisions_ok = $&ok"
echo "i_avg_ua = $&i_avg_ua"
.endc
.end
