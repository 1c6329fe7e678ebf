autozero loop phase margin of the comparator core on its cdac load

* supplies and bench current
vdda vdda 0 {vdd}
vibias ibias 0 {vdd}
iref ibias iref 2u
vpda pda_source 0 0
rpda pda_source pda 1k

* phi1 and phi2 held high, latch in reset
vphi phi_source 0 {vdd}
rphi1 phi_source phi1 100
rphi2 phi_source phi2 100
vlclk lclk_source 0 0
rlclk lclk_source lclk 100

* cdac tracking a driven column
vcol col_source 0 1.0
rcol col_source col 100
vrefp vrefp 0 1.4
vrefn vrefn 0 0.6
rsample phi_source sample 100
xdac col vrefp vrefn vcm xt 0 0 0 0 0 0 0 0 0 0 sample phi1 vdda 0 cdac

xbias iref pda vbn vbnc vbp vbc vcm vdda 0 bias_gen

* core with its input gate moved to xg by weir.azloop
* tian's probe: vinj from the gate (plus) to xt, iinj into the gate
xcomp xt cmp vcm vbc phi1 phi2 lclk vdda 0 xg comparator_core_broken
vinj xg xt dc 0 ac 1
iinj 0 xg dc 0 ac 0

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
set wr_vecnames
set wr_singlescale
save v(xt) v(xg) i(vinj) v(xcomp.po) v(vcm) v(vbc)

op
print v(xt) v(xcomp.po) v(vcm) v(vbc)

* voltage injection
ac dec 40 1meg 100g
wrdata az_voltage.txt v(xt) v(xg) i(vinj)

* current injection
alter @vinj[acmag] = 0
alter @iinj[acmag] = 1
ac dec 40 1meg 100g
wrdata az_current.txt v(xt) v(xg) i(vinj)
.endc
.end
