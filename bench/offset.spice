comparator core offset on its cdac load, found at the decision times of a frame
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../cells/bias_gen.spice

* gear: the default integration stopped on a latch edge of the extracted core at the slow corner
.options method=gear reltol=1e-4

* t1 is the rising edge of c4, where phi1 falls; the sample is half a clock later
.param vin=1.0 lsb=0.78125m tbit=62.5n t1=500n
.param tsample={t1+tbit/2} tlast={t1+11*tbit}

* supplies and bench current
vdda vdda 0 {vdd}
vibias ibias 0 {vdd}
iref ibias iref 2u
vpda pda_source 0 0
rpda pda_source pda 1k

xbias iref pda vbn vbnc vbp vbc vcm vdda 0 bias_gen

* clocks through standard cells, lclk high in the second half of c5 to c14 as in a frame
vphi1 phi1_source 0 pwl(0 {vdd} {t1} {vdd} {t1+200p} 0)
vphi2 phi2_source 0 pwl(0 {vdd} {tsample} {vdd} {tsample+200p} 0)
vlclk lclk_source 0 pulse(0 {vdd} {t1+1.5*tbit} 200p 200p {tbit/2-200p} {tbit} 10)
rphi1 phi1_source phi1_in 100
rphi2 phi2_source phi2_in 100
rlclk lclk_source lclk_in 100
xbuf1 phi1_in 0 0 vdda vdda phi1 sky130_fd_sc_hd__buf_2
xbuf2 phi2_in 0 0 vdda vdda phi2 sky130_fd_sc_hd__buf_2
xbuf3 lclk_in 0 0 vdda vdda lclk sky130_fd_sc_hd__buf_2

* decision capture, one hold capacitor a trial, its switch closed late in that trial after the latch has decided
.model capture sw vt={vdd/2} vh=0 ron=1k roff=1e12
* a buffer with no load on cmp, at the rails so that each decision moves the search by exactly its step
bdecision decision 0 v = {vdd} * (0.5 + 0.5 * tanh(50 * (v(cmp) - {vdd/2})))
vwin1 win1 0 pwl(0 0 {t1+1*tbit+49n} 0 {t1+1*tbit+49n+200p} {vdd} {t1+1*tbit+57n} {vdd} {t1+1*tbit+57n+200p} 0)
vwin2 win2 0 pwl(0 0 {t1+2*tbit+49n} 0 {t1+2*tbit+49n+200p} {vdd} {t1+2*tbit+57n} {vdd} {t1+2*tbit+57n+200p} 0)
vwin3 win3 0 pwl(0 0 {t1+3*tbit+49n} 0 {t1+3*tbit+49n+200p} {vdd} {t1+3*tbit+57n} {vdd} {t1+3*tbit+57n+200p} 0)
vwin4 win4 0 pwl(0 0 {t1+4*tbit+49n} 0 {t1+4*tbit+49n+200p} {vdd} {t1+4*tbit+57n} {vdd} {t1+4*tbit+57n+200p} 0)
vwin5 win5 0 pwl(0 0 {t1+5*tbit+49n} 0 {t1+5*tbit+49n+200p} {vdd} {t1+5*tbit+57n} {vdd} {t1+5*tbit+57n+200p} 0)
vwin6 win6 0 pwl(0 0 {t1+6*tbit+49n} 0 {t1+6*tbit+49n+200p} {vdd} {t1+6*tbit+57n} {vdd} {t1+6*tbit+57n+200p} 0)
vwin7 win7 0 pwl(0 0 {t1+7*tbit+49n} 0 {t1+7*tbit+49n+200p} {vdd} {t1+7*tbit+57n} {vdd} {t1+7*tbit+57n+200p} 0)
vwin8 win8 0 pwl(0 0 {t1+8*tbit+49n} 0 {t1+8*tbit+49n+200p} {vdd} {t1+8*tbit+57n} {vdd} {t1+8*tbit+57n+200p} 0)
vwin9 win9 0 pwl(0 0 {t1+9*tbit+49n} 0 {t1+9*tbit+49n+200p} {vdd} {t1+9*tbit+57n} {vdd} {t1+9*tbit+57n+200p} 0)
vwin10 win10 0 pwl(0 0 {t1+10*tbit+49n} 0 {t1+10*tbit+49n+200p} {vdd} {t1+10*tbit+57n} {vdd} {t1+10*tbit+57n+200p} 0)
s1 decision hold1 win1 0 capture
s2 decision hold2 win2 0 capture
s3 decision hold3 win3 0 capture
s4 decision hold4 win4 0 capture
s5 decision hold5 win5 0 capture
s6 decision hold6 win6 0 capture
s7 decision hold7 win7 0 capture
s8 decision hold8 win8 0 capture
s9 decision hold9 win9 0 capture
s10 decision hold10 win10 0 capture
chold1 hold1 0 1p
chold2 hold2 0 1p
chold3 hold3 0 1p
chold4 hold4 0 1p
chold5 hold5 0 1p
chold6 hold6 0 1p
chold7 hold7 0 1p
chold8 hold8 0 1p
chold9 hold9 0 1p
chold10 hold10 0 1p

* successive approximation of the trip point on the bottom plates, 8 lsb first and halving each trial.
* cmp high means the input is below the trip point, so the next trial moves it up. each step is applied
* on the rising edge that opens the next trial, as the controller sets the bottom plates.
.param e1={t1+2*tbit} f1={t1+2*tbit+0.2n} e2={t1+3*tbit} f2={t1+3*tbit+0.2n} e3={t1+4*tbit} f3={t1+4*tbit+0.2n} e4={t1+5*tbit} f4={t1+5*tbit+0.2n} e5={t1+6*tbit} f5={t1+6*tbit+0.2n} e6={t1+7*tbit} f6={t1+7*tbit+0.2n} e7={t1+8*tbit} f7={t1+8*tbit+0.2n} e8={t1+9*tbit} f8={t1+9*tbit+0.2n} e9={t1+10*tbit} f9={t1+10*tbit+0.2n} e10={t1+11*tbit} f10={t1+11*tbit+0.2n}
bsearch search 0 v = {lsb}/0.2n * (
+ 8*(2*v(hold1)/{vdd}-1)*(uramp(time-{e1})-uramp(time-{f1})) +
+ 4*(2*v(hold2)/{vdd}-1)*(uramp(time-{e2})-uramp(time-{f2})) +
+ 2*(2*v(hold3)/{vdd}-1)*(uramp(time-{e3})-uramp(time-{f3})) +
+ 1*(2*v(hold4)/{vdd}-1)*(uramp(time-{e4})-uramp(time-{f4})) +
+ 0.5*(2*v(hold5)/{vdd}-1)*(uramp(time-{e5})-uramp(time-{f5})) +
+ 0.25*(2*v(hold6)/{vdd}-1)*(uramp(time-{e6})-uramp(time-{f6})) +
+ 0.125*(2*v(hold7)/{vdd}-1)*(uramp(time-{e7})-uramp(time-{f7})) +
+ 0.0625*(2*v(hold8)/{vdd}-1)*(uramp(time-{e8})-uramp(time-{f8})) +
+ 0.03125*(2*v(hold9)/{vdd}-1)*(uramp(time-{e9})-uramp(time-{f9})) +
+ 0.015625*(2*v(hold10)/{vdd}-1)*(uramp(time-{e10})-uramp(time-{f10})))

* after the search, a step of 2 mV for the gain and divider, then the input holds for the drift of xt
vstep step 0 pwl(0 0 1.3u 0 1.3002u 2m)
bcol col_source 0 v = {vin} + v(search) + v(step)
rcol col_source col 100

* cdac tracking the column throughout, so that its bottom plates carry the search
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
save v(vdda) v(col) v(search) v(xt) v(xcomp.po) v(xcomp.vx) v(xcomp.vr) v(xcomp.x1) v(xcomp.x2) v(cmp) v(lclk) v(vcm) v(vbc)
+ v(xcomp.vcml)
+ v(hold1) v(hold2) v(hold3) v(hold4) v(hold5) v(hold6) v(hold7) v(hold8) v(hold9) v(hold10)
tran 100p 2.5u 0 1n

* trip point after the ten decisions, halfway between the last two trials
meas tran vsampled find v(col) at=531.25n
meas tran searched find v(search) at=1.25u
meas tran last find v(hold10) at=1.25u
let offset_lsb = searched / 0.78125m - 0.0078125 * (2 * last / v(vdda)[0] - 1)
print offset_lsb
if abs(offset_lsb) > 15
  echo "error: the trip point lies at the edge of the search, 16 lsb from the sample"
  quit 1
end

* phi1 pedestal on xt and the preamp output it leaves at the sample, against its autozero level
meas tran xt_zeroed find v(xt) at=499n
meas tran xt_held find v(xt) at=530n
meas tran po_zeroed find v(xcomp.po) at=499n
meas tran po_sampled find v(xcomp.po) at=530n
let pedestal_mv = (xt_held - xt_zeroed) * 1e3
let po_shift_mv = (po_sampled - po_zeroed) * 1e3
print pedestal_mv po_shift_mv

* common mode and cascode bias from bias_gen at the sample and at the last decision
meas tran vcm_sampled find v(vcm) at=531.25n
meas tran vcm_decided find v(vcm) at=1.1875u
meas tran vbc_sampled find v(vbc) at=531.25n

* latch decisions, from the clock edge at the source to 0.8 v between x1 and x2, each looked for in its own
* half clock. a failed meas keeps the value it was given, so a trial whose latch has not decided by the
* next edge is counted apart rather than read as a time. near the trip the last trials can take that long.
let split = abs(v(xcomp.x1) - v(xcomp.x2))
let k = 1
let decision = vector(10)
let latch_ns = 0
let undecided_trials = 0
while k <= 10
  let edge = 500n + (k + 0.5) * 62.5n
  let stop = edge + 31.25n
  let crossing = 0
  meas tran crossing when split=0.8 rise=1 from=$&edge to=$&stop
  if crossing < edge
    let decision[k - 1] = -1
    let undecided_trials = undecided_trials + 1
  else
    let decision[k - 1] = (crossing - edge) * 1e9
    if decision[k - 1] > latch_ns
      let latch_ns = decision[k - 1]
    end
  end
  let k = k + 1
end
let half_clock_ns = 31.25
print decision
print latch_ns half_clock_ns undecided_trials
meas tran vcml_sampled find v(xcomp.vcml) at=531.25n
print vcml_sampled

* gain and divider over the 2 mV step, taken before leakage moves xt further
meas tran col_before find v(col) at=1.29u
meas tran col_after find v(col) at=1.45u
meas tran xt_before find v(xt) at=1.29u
meas tran xt_after find v(xt) at=1.45u
meas tran po_before find v(xcomp.po) at=1.29u
meas tran po_after find v(xcomp.po) at=1.45u
meas tran vx_before find v(xcomp.vx) at=1.29u
meas tran vx_after find v(xcomp.vx) at=1.45u
meas tran vr_before find v(xcomp.vr) at=1.29u
meas tran vr_after find v(xcomp.vr) at=1.45u
let divider_k = (xt_after - xt_before) / (col_after - col_before)
let gain = -(po_after - po_before) / (xt_after - xt_before)
let divider_latch = ((vx_after - vr_after) - (vx_before - vr_before)) / (po_after - po_before)
print divider_k gain divider_latch

* droop of the held top plate with the latch idle
meas tran xt_start find v(xt) at=1.5u
meas tran xt_end find v(xt) at=2.5u
let xt_drift_mv_us = (xt_end - xt_start) * 1e3
print xt_drift_mv_us
.endc
.end
