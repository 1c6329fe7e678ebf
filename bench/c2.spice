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

* zero-volt meter on the core's vcm pin and an ac-only test current into vcm
vmeter vcm vcm_core 0
itest 0 vcm dc 0 ac 0

xcomp xt cmp vcm_core vbc phi1 phi2 lclk vdda 0 comparator_core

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
print v(xt) v(xcomp.po) v(vcm) v(vbc)

alter vxt dc=$xt_zero
alter rxt = 100
alter vphi1 dc=0
ac lin 1 1meg 1meg
let current_xt = i(vmeter)
let po_xt = v(xcomp.po)
let vcm_xt = v(vcm_core)

* bias_gen's vcm moves by about 2% of po, so a second run with a test current into vcm finds the
* pin's own admittance, and c2 is taken with vcm held at ac ground
alter vxt ac=0
alter itest ac=1
ac lin 1 1meg 1meg
let admittance = i(vmeter)/v(vcm_core)
let po_vcm = v(xcomp.po)/v(vcm_core)
let current = ac1.current_xt - admittance*ac1.vcm_xt
let swing = ac1.po_xt - po_vcm*ac1.vcm_xt
let c2_ff = -1e15*imag(current/swing)/(2*pi*1meg)
let po_swing = abs(ac1.po_xt)
let vcm_share = abs(ac1.vcm_xt/ac1.po_xt)
print c2_ff po_swing vcm_share

* the point of the ac runs, phi1 open and xt driven at its autozero level
op
print v(xt) v(xcomp.po) v(xcomp.vx) v(vcm)
.endc
.end
