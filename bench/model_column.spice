column time constant for the column model
.include pixel.spice

* klu: under mismatch the default solver's operating point needed true gmin stepping
.options klu

* supplies and bench current
vdda vdda 0 {vdd}
vibias ibias 0 {vdd}
iref ibias iref 2u
vpix vpix 0 {vpix}
vpda pda 0 0

xbias iref pda vbn vbnc vbp vbc vcm vdda 0 bias_gen

* pixel on its column line, the cdac tracking it with phi1 closed
vfd fd_s 0 dc 2 pwl(0 2 1u 2)
rfd fd_s fd 1k
xpix col fd 0 vpix 0 pixel
ccol col 0 1p
xload col vbn vbnc 0 sf_load
vrefp vrefp 0 1.4
vrefn vrefn 0 0.6
vsample sample 0 {vdd}
vphi1 phi1 0 {vdd}
xdac col vrefp vrefn vcm xt 0 0 0 0 0 0 0 0 0 0 sample phi1 vdda 0 cdac
* estimated comparator input, closed by phi1 at its autozero level
cinput xt 0 15f
vaz az 0 0.7
raz xt az 8k

.control
set num_threads=1

* floating diffusion that puts the column at 1.0 V, then a 10 mV step there
dc vfd 1.4 2.8 0.05
meas dc fd_level find v(fd_s) when v(col)=1.0
let fd_step = fd_level + 10m
let points = vector(6)
let points[1] = fd_level
let points[2] = 100e-9
let points[3] = fd_level
let points[4] = 100.2e-9
let points[5] = fd_step
alter @vfd[pwl] = points
tran 0.1n 250n
meas tran col_before find v(col) at=99n
meas tran col_after find v(col) at=249n
let crossing = col_before + 0.632 * (col_after - col_before)
meas tran col_rise when v(col)=crossing rise=1
let tau_col_s = col_rise - 100.1n
echo "tau_col_s = $&tau_col_s"
.endc
.end
