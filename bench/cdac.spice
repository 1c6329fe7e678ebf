cdac block bench

* supplies and references
vdda VDDA 0 {vdd}
vrefpsource REFPSOURCE 0 1.4
rrefp REFPSOURCE VREFP 10
vrefnsource REFNSOURCE 0 0.6
rrefn REFNSOURCE VREFN 10
vcmsource CMSOURCE 0 0.9
rcm CMSOURCE VCM 50
vazsource AZSOURCE 0 0.7

* sampling capacitance
* SAMPLE high and PHI1 low, so the bottom plates track COL and the bridge node floats
vcolac COLACSOURCE 0 dc 1.0 ac 1
rcolac COLACSOURCE COLAC 100
vxtac XTAC 0 0.7
rsampleac VDDA SAMPLEAC 100
rphi1ac PHI1AC 0 100
xcdacac COLAC VREFP VREFN VCM XTAC 0 0 0 0 0 0 0 0 0 0 SAMPLEAC PHI1AC VDDA 0 cdac

* bridge weights
* VREFP carries the ac signal, so v(XT) is the sum of the weights whose bits are 1; one instance
* takes both codes (1000000000, then 0111111111) so that mismatch runs compare like with like
vrefpweightsource REFPWEIGHTSOURCE 0 dc 1.4 ac 1
rrefpweight REFPWEIGHTSOURCE VREFPWEIGHT 10
vcolweight COLWEIGHT 0 1.0
rmsbup VDDA DMSB 100
rmsbdown DMSB 0 1e12
rrestup VDDA DREST 1e12
rrestdown DREST 0 100
xcdacweight COLWEIGHT VREFPWEIGHT VREFN VCM XTWEIGHT DMSB DREST DREST DREST DREST DREST DREST DREST DREST DREST 0 0 VDDA 0 cdac
* estimated comparator input and its open phi1 switch
cinputweight XTWEIGHT 0 15f
xholdweight XTWEIGHT 0 AZSOURCE 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* conversion transient
* samples 0.62 v, then tests 1000000000 and 0111111111, which lifts every lsb plate to VREFP;
* samples 1.38 v, then tests 1000000000, which drops every lsb plate to VREFN, and 1111000000
vcoltran COLTRANSOURCE 0 pwl(0 0.62 505n 0.62 510n 1.38)
rcoltran COLTRANSOURCE COLTRAN 100
* estimated column line
ccolumn COLTRAN 0 1p
vsample SAMPLESOURCE 0 pwl(0 {vdd} 312.5n {vdd} 312.7n 0 500n 0 500.2n {vdd} 812.5n {vdd} 812.7n 0)
rsample SAMPLESOURCE SAMPLE 100
vphi1 PHI1SOURCE 0 pwl(0 {vdd} 250n {vdd} 250.2n 0 500n 0 500.2n {vdd} 750n {vdd} 750.2n 0)
rphi1 PHI1SOURCE PHI1 100
vmsbtest MSBTESTSOURCE 0 pwl(0 0 312.5n 0 312.7n {vdd} 375n {vdd} 375.2n 0 812.5n 0 812.7n {vdd})
vmid MIDSOURCE 0 pwl(0 0 375n 0 375.2n {vdd} 500n {vdd} 500.2n 0 875n 0 875.2n {vdd})
vlsb LSBSOURCE 0 pwl(0 0 375n 0 375.2n {vdd} 500n {vdd} 500.2n 0)
rd9 MSBTESTSOURCE D9 100
rd8 MIDSOURCE D8 100
rd7 MIDSOURCE D7 100
rd6 MIDSOURCE D6 100
rd5 LSBSOURCE D5 100
rd4 LSBSOURCE D4 100
rd3 LSBSOURCE D3 100
rd2 LSBSOURCE D2 100
rd1 LSBSOURCE D1 100
rd0 LSBSOURCE D0 100
xcdac COLTRAN VREFP VREFN VCM XT D9 D8 D7 D6 D5 D4 D3 D2 D1 D0 SAMPLE PHI1 VDDA 0 cdac
* estimated comparator input and its phi1 switch
cinput XT 0 15f
xhold XT PHI1 AZSOURCE 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* input switch resistance
* the largest cell (D9, eight units) with its gates at the rails and 10 mV across it
vswitchcol SWITCHCOL 0 1.0
vswitchdelta SWITCHBOTTOM SWITCHCOL 0.01
xswitch SWITCHBOTTOM SWITCHCOL VREFP VREFN 0 VDDA 0 0 VDDA VDDA 0 cdac_switch weight=8

.control
set num_threads=1
save i(vxtac) v(COLAC) v(XTWEIGHT) v(xcdac.BRIDGE) v(XT) i(vswitchdelta)

ac lin 1 1meg 1meg
let c1 = abs(i(vxtac)) / (2 * pi * 1e6 * abs(v(COLAC))) * 1e15
echo "c1_ff = $&c1"
let msb = real(v(XTWEIGHT))
let lsb_xt = 0.8 * msb / 512
set msb = "$&msb"
set lsb_xt = "$&lsb_xt"

alter rmsbup = 1e12
alter rmsbdown = 100
alter rrestup = 100
alter rrestdown = 1e12
ac lin 1 1meg 1meg
let rest = real(v(XTWEIGHT))
let weight = ($msb - rest) * 512 / $msb - 1
echo "bridge_weight_error_lsb = $&weight"

* the range is taken over the trials, from SAMPLE falling to SAMPLE rising
option method=gear reltol=1e-5 vntol=1e-8
tran 0.2n 937n
meas tran first_min min v(xcdac.BRIDGE) from=312.5n to=500n
meas tran first_max max v(xcdac.BRIDGE) from=312.5n to=500n
meas tran second_min min v(xcdac.BRIDGE) from=812.5n to=937n
meas tran second_max max v(xcdac.BRIDGE) from=812.5n to=937n
let bridge_min_v = min(first_min, second_min)
let bridge_max_v = max(first_max, second_max)
echo "bridge_min_v = $&bridge_min_v"
echo "bridge_max_v = $&bridge_max_v"

* XT 25 ns after a trial edge against the trial's end, in lsb at XT
meas tran lsb_trial_early find v(XT) at=400n
meas tran lsb_trial_late find v(XT) at=499n
meas tran msb_trial_early find v(XT) at=837.5n
meas tran msb_trial_late find v(XT) at=874n
let settle = max(abs(lsb_trial_early - lsb_trial_late), abs(msb_trial_early - msb_trial_late)) / $lsb_xt
echo "trial_settle_lsb = $&settle"

dc vswitchcol 0.6 1.4 0.01
let resistance = 0.01 / abs(i(vswitchdelta)) / 1000
meas dc resistance_max max resistance
echo "tg_r_max_kohm = $&resistance_max"
.endc

.end
