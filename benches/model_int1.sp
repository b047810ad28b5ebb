model_int1
* =============================================================================
* model_int1.sp : first integrator gain, load conductance and input noise
* =============================================================================

.include $ROOT/levels/int1.spice
.include $ROOT/levels/int2.spice

* -----------------------------------------------------------------------------
* Supplies and reference
* -----------------------------------------------------------------------------
Vavdd  avdd   0 {vdd}
Vrefp  refp_s 0 2.55
Vrefn  refn_s 0 1.35
Rrefp  refp_s refp 100
Rrefn  refn_s refn 100
Xbias  refp refn rxp rxn ryp ryn routp routn rvs nbias pbias ndac pdac ntail vcmi vcmo avdd 0 bias
Xrep   rxp rxn ryp ryn routp routn rvs 0 mult_replica

* -----------------------------------------------------------------------------
* Multiplier and DAC on the virtual grounds
* -----------------------------------------------------------------------------
* Zero inputs through 10 kOhm. Vmp, Vmn, Vdp and Vdn read the current that
* the multiplier and the DAC take from each virtual ground.
Vxp    xp_s 0 1.55
Vxn    xn_s 0 1.55
Vyp    yp_s 0 2.30
Vyn    yn_s 0 2.30
Rxp    xp_s xp 10k
Rxn    xn_s xn 10k
Ryp    yp_s yp 10k
Ryn    yn_s yn 10k
Xcin   yp yn cyp cyn 0 avdd avdd chop_in
Xcore  xp xn cyp cyn cop con vs vcmc avdd 0 mult_core
Xcout  cop con mgp mgn 0 avdd avdd chop_out
Xtail  vs ntail 0 mult_tail
Vmp    vgp mgp 0
Vmn    vgn mgn 0

* DAC held at bit 1, the P half into vgp and the N half from vgn
Vq     q  0 {vdd}
Vqb    qb 0 0
Xdac   q qb dgp dgn ndac pdac avdd 0 dac
Vdp    vgp dgp 0
Vdn    vgn dgn 0

* -----------------------------------------------------------------------------
* First integrator and its load
* -----------------------------------------------------------------------------
Xint1  vgp vgn v1p v1n vcmi vcmo vcmc nbias avdd 0 int1
Xint2  v1p v1n v2p v2n vcmo nbias avdd 0 int2

* The loop sets the DC state of both integrators through the DAC. Here 50 kOhm
* in series with 1 MH across each C1 carries the 5 uA of each DAC half and
* puts v1 near +0.5 V, inside its swing in the modulator. The inductor opens
* the path above 1 Hz. A 0.5 V source, the step from vcmo to vcmi, keeps
* common-mode current out of the virtual grounds. 100 kOhm across each C2
* branch holds v2 near 0.4 V. These bench parts are noiseless.
Vdcp   xdcp v1n  0.5
Rdcp   xdcp ldcp 50k noisy=0
Ldcp   ldcp vgp  1meg
Vdcn   xdcn v1p  0.5
Rdcn   xdcn ldcn 50k noisy=0
Ldcn   ldcn vgn  1meg
Rdc2p  v2n xint2.xcore.g2p 100k noisy=0
Rdc2n  v2p xint2.xcore.g2n 100k noisy=0

* differential test current into vgp and out of vgn
Iin    vgn vgp dc 0 ac 1

.control
set num_threads=1

* With the drawn leaves extracted, gmin and source stepping fail at the slow
* corner and the default transient operating point of 10 us ends with the
* master loop at zero current, before the start-up injector has acted. A
* transient operating point of 500 us, as in mult_dc, gives it the time.
optran 0 1 1 1u 500u 0

op
let v1_dc_v   = v(v1p) - v(v1n)
let v2_dc_v   = v(v2p) - v(v2n)
let vgcm_dc_v = (v(vgp) + v(vgn))/2
print v1_dc_v v2_dc_v vgcm_dc_v

* ---------------------------------------------------------------------------
* Gain and load conductance at 10 Hz
* ---------------------------------------------------------------------------
* 10 Hz lies far below the OTA's first pole and far above the DC path, so
* v1/vg is the DC gain of the loaded OTA. The load conductance is the change
* of the current that multiplier and DAC take from the virtual grounds per
* volt of their differential voltage.
ac lin 1 10 10
let vg_ac    = v(vgp) - v(vgn)
let v1_ac    = v(v1p) - v(v1n)
let iload_ac = (i(vmp) + i(vdp)) - (i(vmn) + i(vdn))
let a0       = real(v1_ac/vg_ac)
let a0_imag  = imag(v1_ac/vg_ac)
let gload    = real(iload_ac/vg_ac)
echo "int1_dc_gain = $&a0"
echo "int1_dc_gain_imag = $&a0_imag"
echo "vg_conductance_s = $&gload"

* ---------------------------------------------------------------------------
* Input noise, an estimate from .noise
* ---------------------------------------------------------------------------
* The noise of the multiplier, the DAC halves and int1, referred to a current
* into the virtual grounds, over the band of the SNDR (bins 2 to 262 of 2^17
* clocks). An rppd of w=1u l=485u gave 45.46 nV/rtHz in .noise at tt, the
* thermal noise of its 124.7 kOhm, so the kit's rppd resistors are noisy here.
noise v(v1p, v1n) Iin dec 20 15.26 2k
setplot noise2
let noise_rms_a = inoise_total
echo "noise_rms_a = $&noise_rms_a"
echo "noise_start_hz = 15.26"
echo "noise_stop_hz = 2000"
.endc
.end
