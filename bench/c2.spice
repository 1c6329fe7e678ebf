output series capacitor of the comparator core

* supplies and bias
vdda vdda 0 {vdd}
vcm vcm_source 0 0.9
rcm vcm_source vcm 1k
ibc vdda vbc 2u
xbc vbc vbc 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=6 ad=0.15 as=0.15 pd=1.58 ps=1.58

* phi2 closed, phi1 open, latch in reset
vphi1 phi1_source 0 0
rphi1 phi1_source phi1 100
vphi2 phi2_source 0 {vdd}
rphi2 phi2_source phi2 100
vlclk lclk_source 0 0
rlclk lclk_source lclk 100

* po driven through the preamp from its gate
vxt xt_source 0 dc 0.745 ac 1
rxt xt_source xt 100

x1 xt cmp vcm vbc phi1 phi2 lclk vdda 0 comparator_core
ccmp cmp 0 10f
* estimated wire and flip-flop load

.control
set num_threads=1
save v(x1.po) i(vcm)
ac lin 1 1meg 1meg
let c2_ff = 1e15*abs(imag(i(vcm)/v(x1.po)))/(2*pi*1meg)
let po_swing = abs(v(x1.po))
print c2_ff po_swing
.endc
.end
