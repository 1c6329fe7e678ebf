autozero loop phase margin of the comparator preamp on its cdac load

* supplies and bias
vdda vdda 0 {vdd}
vcm vcm_source 0 0.9
rcm vcm_source vcm 1k
ibc vdda vbc 2u
xbc vbc vbc 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=6 ad=0.15 as=0.15 pd=1.58 ps=1.58

* phi1 and phi2 held high
vphi phi_source 0 {vdd}
rphi1 phi_source phi1 100
rphi2 phi_source phi2 100

* cdac tracking a driven column
vcol col_source 0 1.0
rcol col_source col 100
vrefp vrefp 0 1.4
vrefn vrefn 0 0.6
rsample phi_source sample 100
xdac col vrefp vrefn vcm xts 0 0 0 0 0 0 0 0 0 0 sample phi1 vdda 0 cdac

* loop built from the core's own blocks, broken at the preamp gate
.include ../cells/comparator_core.spice
* tian's method: vinj in series from the switch side to the gate, iinj into the gate
xautozero po xts vcm phi1 vdda 0 comparator_autozero
vinj xt xts dc 0 ac 1
iinj 0 xt dc 0 ac 0
xpreamp xt po vbc vdda 0 comparator_preamp
xsample po vx vcm phi2 0 comparator_sample

.control
set num_threads=1
save v(xt) v(xts) i(vinj)

* voltage injection
ac dec 40 1meg 100g
let vb1 = v(xt)
let i1 = -i(vinj)

* current injection
alter @vinj[acmag] = 0
alter @iinj[acmag] = 1
ac dec 40 1meg 100g
let v2 = v(xt)
let i2 = -i(vinj)

let yb = ac1.i1/ac1.vb1
let ya = ac1.i1 - (i2/v2)*ac1.vb1
let k = i2/v2 + ya
let t = -k/(ya + yb)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac t_dc find tdb at=1meg
meas ac f_unity when tdb=0 fall=1
meas ac ph_unity find tph at=f_unity
let pm_deg = 180 + ph_unity
print t_dc f_unity pm_deg
.endc
.end
