*------------------------------------------------------------------------------
* comp.sp  Clocked StrongARM comparator for the trim search
*------------------------------------------------------------------------------
.subckt comp inp inn ck q vdd vddd vss

* clock up to VDD
xls    ck           clock_up     clock_dn   vdd   vddd vss ls_up
xckp   clock        clock_dn     vdd        vdd   sg13_hv_pmos w=4u    l=0.4u
xckn   clock        clock_dn     vss        vss   sg13_hv_nmos w=2u    l=0.45u

* input isolation
* OUTI is stiff and TGT sits behind about 10 kohm and 5 pF, so the pair's
* gate charge would kick TGT alone and read as an offset of several mV.
* Equal on-chip RCs in front of both gates keep that kick common mode
* during the decision (55 kohm x 1 pF against about 10 ns of integration).
xrip   inp          gate_p       vss              rhigh        w=0.5u  l=17u
xrin   inn          gate_n       vss              rhigh        w=0.5u  l=17u
xcip   gate_p       vss                           cap_cmim     w=26e-6 l=26e-6
xcin   gate_n       vss                           cap_cmim     w=26e-6 l=26e-6

* tail
xtail  tail         clock        vss        vss   sg13_hv_nmos w=1u    l=4u          $ about 30 uA, pair near weak inversion
xtpre  tail         clock        vdd        vdd   sg13_hv_pmos w=1u    l=0.4u        $ parks the tail at VDD, pair off, no memory

* input pair
xinp   drain_p      gate_p       tail       vss   sg13_hv_nmos w=100u  l=1u    ng=10 $ sigma(Vt) 7 mV x sqrt(2/100) = 1.0 mV
xinn   drain_n      gate_n       tail       vss   sg13_hv_nmos w=100u  l=1u    ng=10

* regenerative latch
xlnp   outn         outp         drain_p    vss   sg13_hv_nmos w=10u   l=0.5u  ng=2
xlnn   outp         outn         drain_n    vss   sg13_hv_nmos w=10u   l=0.5u  ng=2
xlpp   outn         outp         vdd        vdd   sg13_hv_pmos w=10u   l=0.5u  ng=2
xlpn   outp         outn         vdd        vdd   sg13_hv_pmos w=10u   l=0.5u  ng=2

* precharge
xpdp   drain_p      clock        vdd        vdd   sg13_hv_pmos w=2u    l=0.4u
xpdn   drain_n      clock        vdd        vdd   sg13_hv_pmos w=2u    l=0.4u
xpop   outp         clock        vdd        vdd   sg13_hv_pmos w=2u    l=0.4u
xpon   outn         clock        vdd        vdd   sg13_hv_pmos w=2u    l=0.4u

* output buffers
* Equal inverters load outp and outn, so the latch state behind them
* cannot bias the next decision.
xbsp   latch_set    outn         vdd        vdd   sg13_hv_pmos w=1u    l=0.4u
xbsn   latch_set    outn         vss        vss   sg13_hv_nmos w=1u    l=0.45u
xbrp   latch_reset  outp         vdd        vdd   sg13_hv_pmos w=1u    l=0.4u
xbrn   latch_reset  outp         vss        vss   sg13_hv_nmos w=1u    l=0.45u

* NOR latch
xq1p   stack_q      latch_reset  vdd        vdd   sg13_hv_pmos w=2u    l=0.4u
xq2p   latch_q      latch_qb     stack_q    vdd   sg13_hv_pmos w=2u    l=0.4u
xq1n   latch_q      latch_reset  vss        vss   sg13_hv_nmos w=1u    l=0.45u
xq2n   latch_q      latch_qb     vss        vss   sg13_hv_nmos w=1u    l=0.45u
xr1p   stack_qb     latch_set    vdd        vdd   sg13_hv_pmos w=2u    l=0.4u
xr2p   latch_qb     latch_q      stack_qb   vdd   sg13_hv_pmos w=2u    l=0.4u
xr1n   latch_qb     latch_set    vss        vss   sg13_hv_nmos w=1u    l=0.45u
xr2n   latch_qb     latch_q      vss        vss   sg13_hv_nmos w=1u    l=0.45u

* output on VDDD
xqp    q            latch_qb     vddd       vddd  sg13_hv_pmos w=2u    l=0.4u        $ gate at VDD holds it off
xqn    q            latch_qb     vss        vss   sg13_hv_nmos w=1u    l=0.45u
.ends comp
