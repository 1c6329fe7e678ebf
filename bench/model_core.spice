comparator core on its cdac load, for the column model
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* gear, as in the offset bench, where the default integration stopped on a latch edge at slow
.options method=gear reltol=1e-4

* staircase of the trials in lsb, set for each run
.csparam first=-9
.csparam stride=2
.csparam supply={vdd}

* supplies and bench current
vdda vdda 0 {vdd}
vibias ibias 0 {vdd}
iref ibias iref 2u
vpda pda_source 0 0
rpda pda_source pda 1k

xbias iref pda vbn vbnc vbp vbc vcm vdda 0 bias_gen

* frame clocks through standard cells: phi1 falls at t1 = 500 ns, phi2 half a clock later,
* lclk high in the second half of each of the ten trial clocks
vphi1 phi1_source 0 pwl(0 {vdd} 500n {vdd} 500.2n 0)
vphi2 phi2_source 0 pwl(0 {vdd} 531.25n {vdd} 531.45n 0 1400n 0 1400.2n {vdd})
vlclk lclk_source 0 pwl(0 0 1u 0)
rphi1 phi1_source phi1_in 100
rphi2 phi2_source phi2_in 100
rlclk lclk_source lclk_in 100
xbuf1 phi1_in 0 0 vdda vdda phi1 sky130_fd_sc_hd__buf_2
xbuf2 phi2_in 0 0 vdda vdda phi2 sky130_fd_sc_hd__buf_2
xbuf3 lclk_in 0 0 vdda vdda lclk sky130_fd_sc_hd__buf_2

* bottom plates on the column throughout: 1.0 V at the sample, one staircase step at each trial edge,
* then with the latch idle a 4 mV step with phi2 open and another after phi2 closes again at 1.4 us, for gain,
* divider and the preamp's time constant in the trials and while it drives c2 to vcm
vcol col_source 0 pwl(0 1 1u 1)
rcol col_source col 100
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

let lsb = 0.8 / 1024
let column = vector(50)
let latch = vector(80)
let k = 0
let level = 1
let column[0] = 0
let column[1] = 1
while k < 10
  let edge = 562.5e-9 + k * 62.5e-9
  let column[4 * k + 2] = edge
  let column[4 * k + 3] = level
  let level = 1 + (first + stride * k) * lsb
  let column[4 * k + 4] = edge + 0.2e-9
  let column[4 * k + 5] = level
  let latch[8 * k] = edge + 31.25e-9
  let latch[8 * k + 1] = 0
  let latch[8 * k + 2] = edge + 31.45e-9
  let latch[8 * k + 3] = supply
  let latch[8 * k + 4] = edge + 62.3e-9
  let latch[8 * k + 5] = supply
  let latch[8 * k + 6] = edge + 62.5e-9
  let latch[8 * k + 7] = 0
  let k = k + 1
end
let column[42] = 1250e-9
let column[43] = level
let column[44] = 1250.2e-9
let column[45] = level + 4e-3
let column[46] = 1450e-9
let column[47] = level + 4e-3
let column[48] = 1450.2e-9
let column[49] = level + 8e-3
alter @vcol[pwl] = column
alter @vlclk[pwl] = latch

save v(col) v(xt) v(xcomp.po) v(cmp) v(lclk) v(phi2)
tran 100p 1.65u 0 1n
set wr_singlescale
set wr_vecnames
wrdata model_core.txt v(col) v(xt) v(xcomp.po) v(cmp) v(lclk) v(phi2)
.endc
.end
