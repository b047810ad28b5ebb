* =============================================================================
* mult_dc.spice : multiplier on the first integrator, for the DC decks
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
Xrep  rxp rxn ryp ryn routp routn rvs 0 mult_replica
Xdut  xp xn cyp cyn outp outn vs vcmc avdd 0 mult_core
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
* Extraction renames the devices of the drawn blocks, so the deck reads
* device figures from unloaded copies whose terminals follow the blocks'
* nets: M_A segment 8 of each cell (source on vs) for the overdrive, segment
* 1 (drain on da) for the saturation margin, the compensator PMOS and the
* tail. Under mismatch a copy draws its own sample, so these figures are
* nominal ones.
.subckt sense_nmos d g s w=20u l=9.75u ng=1
Ed dc 0 d 0 1
Eg gc 0 g 0 1
Es sc 0 s 0 1
XM dc gc sc 0 sg13_hv_nmos w={w} l={l} ng={ng}
.ends sense_nmos
Xsb1 xdut.a1_7 xp vs sense_nmos
Xsb2 xdut.a2_7 xn vs sense_nmos
Xsb3 xdut.a3_7 xn vs sense_nmos
Xsb4 xdut.a4_7 xp vs sense_nmos
Xst1 xdut.da1 xp xdut.a1_1 sense_nmos
Xst2 xdut.da2 xn xdut.a2_1 sense_nmos
Xst3 xdut.da3 xn xdut.a3_1 sense_nmos
Xst4 xdut.da4 xp xdut.a4_1 sense_nmos
Xstail vs ntail 0 sense_nmos w=336u l=2u ng=28
Ecd  cd 0 vgp 0 1
Ecg  cg 0 vcmc 0 1
Ecs  cs 0 xdut.sp 0 1
Ecb  cb 0 avdd 0 1
XMcomp cd cg cs cb sg13_hv_pmos w=1200u l=5u ng=24

* -----------------------------------------------------------------------------
* Choppers
* -----------------------------------------------------------------------------
* The kit draws mismatch instance by instance in netlist order. Placed last,
* the choppers leave every other block with the draw it had before them.
* Their gates ga and gb are the including deck's: benches/chop_rest.spice
* ties them to phase A, and benches/mult_chop.sp drives them from the real
* chopper drive.
Xcin  yp yn cyp cyn ga gb avdd chop_in
Xcout outp outn vgp vgn ga gb avdd chop_out
