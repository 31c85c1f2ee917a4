*------------------------------------------------------------------------------
* ls_up.sp  VDDD to VDD level shifter
*------------------------------------------------------------------------------
.subckt ls_up in out outb vdd vddd vss

* input inverter on VDDD
xinp   inb  in   vddd vddd sg13_hv_pmos w=1u   l=0.45u   $ hv pair still switches at VDDD 1.08 V, ss, 0 C
xinn   inb  in   vss  vss  sg13_hv_nmos w=0.5u l=0.45u

* cross-coupled stage
xpdn   xb   in   vss  vss  sg13_hv_nmos w=4u   l=0.45u   $ Vgs of VDDD only, so wide
xpdnb  x    inb  vss  vss  sg13_hv_nmos w=4u   l=0.45u
xlp    x    xb   vdd  vdd  sg13_hv_pmos w=0.5u l=1.5u    $ weak, loses to the pull-down at ss_cold
xlpb   xb   x    vdd  vdd  sg13_hv_pmos w=0.5u l=1.5u

* output buffers on VDD
xop    out  xb   vdd  vdd  sg13_hv_pmos w=1u   l=0.45u
xon    out  xb   vss  vss  sg13_hv_nmos w=0.5u l=0.45u
xobp   outb x    vdd  vdd  sg13_hv_pmos w=1u   l=0.45u
xobn   outb x    vss  vss  sg13_hv_nmos w=0.5u l=0.45u
.ends ls_up
