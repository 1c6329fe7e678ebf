output series capacitor of the comparator core
.include ../cells/bias_gen.spice

* supplies and bench current
vdda vdda 0 {vdd}
vibias ibias 0 {vdd}
iref ibias iref 2u
vpda pda_source 0 0
rpda pda_source pda 1k

* phi2 closed, latch in reset, phi1 closed for the operating point and open for the ac runs
vphi1 phi1_source 0 {vdd}
rphi1 phi1_source phi1 100
vphi2 phi2_source 0 {vdd}
rphi2 phi2_source phi2 100
vlclk lclk_source 0 0
rlclk lclk_source lclk 100

* po driven through the preamp from its gate, which the op leaves at the autozero level
vxt xt_source 0 dc 0.9 ac 1
rxt xt_source xt 1t

xbias iref pda vbn vbnc vbp vbc vcm vdda 0 bias_gen

xcomp xt cmp vcm vbc phi1 phi2 lclk vdda 0 comparator_core

* ac ground and meter on vx inside the core
* vx has no port, so the bench reaches it by its hierarchical name through a capacitor that is open at the
* operating point, and c2 is the charge that po's swing drives into vx. vcml is held at ac ground the same
* way, so that po's coupling to vcml does not reach vx through the closed phi2 switch.
chold xcomp.vx hold 1
vmeter hold 0 0
cvcml xcomp.vcml 0 1

* estimated wire and flip-flop loads of the column
cw_xt xt 0 2f
cw_cmp cmp 0 10f
cw_vbn vbn 0 15f
cw_vbnc vbnc 0 15f
cw_vbp vbp 0 10f
cw_vbc vbc 0 10f
cw_vcm vcm 0 20f
cw_pda pda 0 10f
cw_phi1 phi1 0 25f
cw_phi2 phi2 0 10f
cw_lclk lclk 0 10f

.control
set num_threads=1

op
let xt_zero = v(xt)
set xt_zero = $&xt_zero
print v(xt) v(xcomp.po) v(xcomp.vcml) v(vcm) v(vbc)

alter vxt dc=$xt_zero
alter rxt = 100
alter vphi1 dc=0
ac lin 1 1meg 1meg
let c2_ff = 1e15*abs(imag(i(vmeter)/v(xcomp.po)))/(2*pi*1meg)
let po_swing = abs(v(xcomp.po))
let vx_share = abs(v(xcomp.vx)/v(xcomp.po))
print c2_ff po_swing vx_share

* the point of the ac runs, phi1 open and xt driven at its autozero level
op
print v(xt) v(xcomp.po) v(xcomp.vx) v(xcomp.vcml) v(vcm)
.endc
.end
