* gm/ID tables of sg13_hv_nmos and sg13_hv_pmos at tt, 27 C
.lib cornerMOShv.lib mos_tt

.param lch=1u
Vdn dn 0 1.5
Vgn gn 0 1
XN dn gn 0 0 sg13_hv_nmos w=10u l={lch}
Vdp dp 0 -1.5
Vgp gp 0 -1
XP dp gp 0 0 sg13_hv_pmos w=10u l={lch}

.control
set num_threads=1

* drain current at |VDS| 1.5 V and 1.55 V, gm by derivative, gds by difference
foreach len 0.5 1 2 5 10
  alterparam lch = {$len*1e-6}
  reset

  alter Vdn dc = 1.5
  dc Vgn 0.2 2.5 0.01
  let idn = -i(Vdn)
  alter Vdn dc = 1.55
  dc Vgn 0.2 2.5 0.01
  let gdsn = (-i(Vdn) - dc1.idn) / 0.05
  let gmn = deriv(dc1.idn)
  let vgsn = dc1.v(gn)
  wrdata nmos_l$len vgsn dc1.idn gmn gdsn

  alter Vdp dc = -1.5
  dc Vgp -0.2 -2.5 -0.01
  let idp = i(Vdp)
  alter Vdp dc = -1.55
  dc Vgp -0.2 -2.5 -0.01
  let gdsp = (i(Vdp) - dc3.idp) / 0.05
  let gmp = abs(deriv(dc3.idp))
  let vgsp = -dc3.v(gp)
  wrdata pmos_l$len vgsp dc3.idp gmp gdsp
  destroy all
end
.endc
.end
