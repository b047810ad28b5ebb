* comp_delay.sp : comparator clock-to-q and clock-to-bit delays, decisions and supply current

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
* decimator input
XCbit  bit    0 cparasitic c=10f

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
set wr_singlescale
set wr_vecnames
save clk q qb bit avdd dvdd vavdd#branch vdvdd#branch
tran 0.1n 7.5u 0 0.5n

* The delay, decision and current figures come from benches/comp_post.py.
let i_avdd = i(vavdd)
let i_dvdd = i(vdvdd)
wrdata comp_delay.dat clk q qb bit avdd dvdd i_avdd i_dvdd
.endc
.end
