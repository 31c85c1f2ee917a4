tempco: sensor current at fixed gate and M2 source-gate voltage at fixed current
*------------------------------------------------------------------------------
* tempco.sp  The two terms of the pH-7 drift at 0, 27 and 85 C
*------------------------------------------------------------------------------
.include isfet.sp

vds    dsite 0     0.75
vref   vref  0     0.945
vph    ph    0     7
voff   voff  0     0
xs0    dsite vref  ph   voff 0 isfet

* M2 at its pH-7 current, drain at VDSREF, well on its source
im2    src   0     -16.9u
xm2    dm2   vgp   src  src  sg13_hv_pmos w=2.4u l=2u
vgp    vgp   0     0.35
vdm    dm2   0     0.75
cm2    src   0     1p

.control
foreach celsius 0 27 85
  option temp=$celsius
  op
  let site = -i(vds) * 1e6
  let vsg = v(src) - v(vgp)
  echo "isite_ua_$celsius = $&site"
  echo "vsg_m2_$celsius = $&vsg"
end
.endc
.end
