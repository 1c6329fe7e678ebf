vx swing: full-scale trials after a dc sample and after a 20 mv column step either way
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../cells/bias_gen.spice

* gear: the default integration stopped on a latch edge of the extracted core at the slow corner
.options method=gear reltol=1e-4

.param ds=0 vin=1.0 tbit=62.5n t1=500n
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

* column: sampled at vin, stepped by ds 2 ns after phi1 falls, then the bottom plates 0.4 v above and below
* the stepped level, the swing of an msb trial at either end of the range
vcol col_source 0 pwl(0 {vin} {t1+2n} {vin} {t1+2.2n} {vin+ds} {tstair} {vin+ds} {tstair+1n} {vin+ds+0.4}
+ {tstair+300n} {vin+ds+0.4} {tstair+301n} {vin+ds-0.4} {tstair+600n} {vin+ds-0.4} {tstair+601n} {vin+ds})
rcol col_source col 100

* cdac tracking the column throughout, so that its bottom plates carry it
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
save v(xcomp.vx) v(xcomp.po) v(xcomp.vcml) v(vcm) v(vdda)

* no step, then a step up and a step down
alterparam ds = 0
reset
tran 100p 1.3u 0 1n
meas tran low min v(xcomp.vx) from=600n to=1.3u
meas tran high max v(xcomp.vx) from=600n to=1.3u
meas tran po_t2 find v(xcomp.po) at=560n
meas tran vcm_t2 find v(vcm) at=560n
meas tran vx_reset find v(xcomp.vx) at=530n
meas tran vcml_reset find v(xcomp.vcml) at=530n
let reset_t2 = vx_reset - vcml_reset
echo "step 0 V: po at the sample $&po_t2, vcm $&vcm_t2, vx - vcml before phi2 falls $&reset_t2, vx from $&low to $&high"

alterparam ds = 0.02
reset
tran 100p 1.3u 0 1n
meas tran low min v(xcomp.vx) from=600n to=1.3u
meas tran high max v(xcomp.vx) from=600n to=1.3u
meas tran po_t2 find v(xcomp.po) at=560n
meas tran vcm_t2 find v(vcm) at=560n
meas tran vx_reset find v(xcomp.vx) at=530n
meas tran vcml_reset find v(xcomp.vcml) at=530n
let reset_t2 = vx_reset - vcml_reset
echo "step 0.02 V: po at the sample $&po_t2, vcm $&vcm_t2, vx - vcml before phi2 falls $&reset_t2, vx from $&low to $&high"

alterparam ds = -0.02
reset
tran 100p 1.3u 0 1n
meas tran low min v(xcomp.vx) from=600n to=1.3u
meas tran high max v(xcomp.vx) from=600n to=1.3u
meas tran po_t2 find v(xcomp.po) at=560n
meas tran vcm_t2 find v(vcm) at=560n
meas tran vx_reset find v(xcomp.vx) at=530n
meas tran vcml_reset find v(xcomp.vcml) at=530n
let reset_t2 = vx_reset - vcml_reset
echo "step -0.02 V: po at the sample $&po_t2, vcm $&vcm_t2, vx - vcml before phi2 falls $&reset_t2, vx from $&low to $&high"

let reset_error_v = abs(tran1.reset_t2)
if abs(tran2.reset_t2) > reset_error_v
  let reset_error_v = abs(tran2.reset_t2)
end
if abs(tran3.reset_t2) > reset_error_v
  let reset_error_v = abs(tran3.reset_t2)
end
echo "reset_error_v = $&reset_error_v"
let vx_min_v = tran1.low
if tran2.low < vx_min_v
  let vx_min_v = tran2.low
end
if tran3.low < vx_min_v
  let vx_min_v = tran3.low
end
let vx_max_v = tran1.high
if tran2.high > vx_max_v
  let vx_max_v = tran2.high
end
if tran3.high > vx_max_v
  let vx_max_v = tran3.high
end
meas tran supply find v(vdda) at=560n
let margin_v = supply - vx_max_v
if vx_min_v < margin_v
  let margin_v = vx_min_v
end
echo "vx_min_v = $&vx_min_v"
echo "vx_max_v = $&vx_max_v"
echo "margin_v = $&margin_v"
.endc
.end
