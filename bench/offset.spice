comparator core offset on its cdac load
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../cells/bias_gen.spice

* gear: the default integration stopped on a latch edge of the extracted core at the slow corner
.options method=gear reltol=1e-4

.param vin=1.0 step=0.25m span=4m tbit=62.5n t1=500n
.param tstair={t1+2*tbit}

* supplies and bench current
vdda vdda 0 {vdd}
vibias ibias 0 {vdd}
iref ibias iref 2u
vpda pda_source 0 0
rpda pda_source pda 1k

xbias iref pda vbn vbnc vbp vbc vcm vdda 0 bias_gen

* clocks through standard cells
vphi1 phi1_source 0 pwl(0 {vdd} {t1} {vdd} {t1+200p} 0)
vphi2 phi2_source 0 pwl(0 {vdd} {t1+tbit/2} {vdd} {t1+tbit/2+200p} 0)
vlclk lclk_source 0 pulse(0 {vdd} {tstair+tbit/2} 200p 200p {tbit/2-200p} {tbit})
rphi1 phi1_source phi1_in 100
rphi2 phi2_source phi2_in 100
rlclk lclk_source lclk_in 100
xbuf1 phi1_in 0 0 vdda vdda phi1 sky130_fd_sc_hd__buf_2
xbuf2 phi2_in 0 0 vdda vdda phi2 sky130_fd_sc_hd__buf_2
xbuf3 lclk_in 0 0 vdda vdda lclk sky130_fd_sc_hd__buf_2

* bottom plates: dc input, then a staircase from span below to span above, one step a bit clock
* the staircase is a ramp plus a sawtooth that cancels it between the clock edges
vcol col_source col_stair pwl(0 {vin}
+ {tstair} {vin} {tstair+200p} {vin-span}
+ {tstair+(2*span/step)*tbit} {vin+span})
vstair col_stair 0 pulse(0 {-step} {tstair} {tbit-200p} 200p 0 {tbit} {2*span/step})
rcol col_source col 100

* cdac tracking the column throughout, so that its bottom plates carry the staircase
vrefp vrefp 0 1.4
vrefn vrefn 0 0.6
vsample sample_source 0 {vdd}
rsample sample_source sample 100
xdac col vrefp vrefn vcm xt 0 0 0 0 0 0 0 0 0 0 sample phi1 vdda 0 cdac

xcomp xt cmp vcm vbc phi1 phi2 lclk vdda 0 comparator_core

* estimated wire and flip-flop loads of the column
cw_xt xt 0 2f
cw_cmp cmp 0 10f
cw_vbn vbn 0 15f
cw_vbnc vbnc 0 15f
cw_vbp vbp 0 10f
cw_vbc vbc 0 10f
cw_vcm vcm 0 20f
cw_pda pda 0 10f
cw_sample sample 0 25f
cw_phi1 phi1 0 25f
cw_phi2 phi2 0 10f
cw_lclk lclk 0 10f

.control
set num_threads=1
save v(col) v(xt) v(xcomp.po) v(cmp) v(lclk) v(vcm) v(vbc)
* a 1 ns step limit gave the offsets of 100 ps at fast over three mismatch samples, 2.9 times faster
tran 100p 2.7u 0 1n

* trip point
meas tran vsampled find v(col) at=531.25n
meas tran tdecide when v(cmp)=0.9 fall=last
meas tran vdecided find v(col) at=tdecide
let offset_lsb = (vdecided - 0.125m - vsampled)/0.78125m
print offset_lsb

* common mode and cascode bias from bias_gen at the sample and at the decision
meas tran vcm_sampled find v(vcm) at=531.25n
meas tran vcm_decided find v(vcm) at=tdecide
meas tran vbc_sampled find v(vbc) at=531.25n

* latch delay on the decision closest to the trip point, clock edge at the pin to cmp
meas tran first_edge when v(lclk)=0.9 rise=1
let edge = first_edge + 62.5n*floor((tdecide - first_edge)/62.5n)
let decision_ns = (tdecide - edge)*1e9
print decision_ns

* gain and divider over the first step, read before leakage moves xt and just before the latch evaluates
meas tran col_sampled find v(col) at=620n
meas tran col_step find v(col) at=780n
meas tran xt_sampled find v(xt) at=620n
meas tran xt_step find v(xt) at=780n
meas tran po_sampled find v(xcomp.po) at=620n
meas tran po_step find v(xcomp.po) at=780n
let divider_k = (xt_step - xt_sampled)/(col_step - col_sampled)
let gain = -(po_step - po_sampled)/(xt_step - xt_sampled)
print divider_k gain
.endc
.end
