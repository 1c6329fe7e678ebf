input-referred noise of the column, estimated from .noise in the sampled and decision states
.include pixel.spice

.param fd=2.0

* supplies, references and bench current
vdda vdda_s 0 {vdd}
rdda vdda_s vdda 0.5 noisy=0
vrefp vrefp_s 0 dc 1.4 ac 0
rrefp vrefp_s vrefp 5
vrefn vrefn_s 0 dc 0.6 ac 0
rrefn vrefn_s vrefn 5
vibias ibias 0 {vdd}
iref ibias iref 2u
vpix vpix 0 {vpix}

* pixel on its column line, row selected
vfd fd_s 0 dc {fd} ac 1
rfd fd_s fd 1k noisy=0
xpix col fd 0 vpix 0 pixel
* estimated column line load
ccol col 0 1p

* digital inputs held at the sampled state
vsample sample_s 0 {vdd}
rsample sample_s sample 1k
vphi1 phi1_s 0 0
rphi1 phi1_s phi1 1k
vphi2 phi2_s 0 {vdd}
rphi2 phi2_s phi2 1k
vpda pda_s 0 0
rpda pda_s pda 1k
vmsb d9_s 0 0
rd9 d9_s d9 1k
vlsb lsb_s 0 0
rd8 lsb_s d8 1k
rd7 lsb_s d7 1k
rd6 lsb_s d6 1k
rd5 lsb_s d5 1k
rd4 lsb_s d4 1k
rd3 lsb_s d3 1k
rd2 lsb_s d2 1k
rd1 lsb_s d1 1k
rd0 lsb_s d0 1k

* lclk is low for .op, .ac and .noise and rises at 1 ns in the latch transient
vlclk lclk_s 0 pulse(0 {vdd} 1n 100p 100p 8n 20n)
rlclk lclk_s lclk 1k

xload col vbn vbnc 0 sf_load
xdac col vrefp vrefn vcm xt d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 sample phi1 vdda 0 cdac
xcomp xt cmp vcm vbc phi1 phi2 lclk vdda 0 comparator_core
xbias iref pda vbn vbnc vbp vbc vcm vdda 0 bias_gen

* floating nodes get their dc without adding noise, named inside xcomp as ngspice flattens them
* the open phi1 switch and gmin leak far more than a 1 tohm resistor carries, so xt takes its autozero level
* from po through an inductor instead. 1e6 h is open across the band and resonates with c1 near 1 khz.
lxt xcomp.po xt 1meg
rvx xcomp.vx xcomp.vcml 1g noisy=0
rvr xcomp.vr xcomp.vcml 1g noisy=0

* current probes of the capacitance on vx and vr
ivx 0 xcomp.vx dc 0 ac 0
ivr 0 xcomp.vr dc 0 ac 0

* estimated wire loads of the column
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
set filetype=ascii

* state s, sampled on c2
* the band starts at 227 khz, 1/(2 pi 0.7 us): slower noise is common to the sample and the last decision
op
print v(col) v(xt) v(xcomp.po) v(vcm) v(vbn) v(vbc)
set supply = $&v(vdda_s)
let c_unit = @c.xdac.xc9_0.c1[capacitance]
let c_bridge = @c.xdac.xcbridge.c1[capacitance]
let c1 = 15*c_unit + c_bridge*64*c_unit/(c_bridge + 64*c_unit)
set c1 = $&c1
set col = $&v(col)

ac dec 20 227k 20g
let gain_s = abs(v(xcomp.po)/v(col))
meas ac gain_sampled find gain_s at=227k
let gain_s_db = db(gain_s)
let corner_db = db(gain_sampled) - 3
meas ac f_preamp when gain_s_db=corner_db
set gain_sampled = $&gain_sampled
set f_preamp = $&f_preamp

noise v(xcomp.po) vfd dec 20 227k 20g 1
setplot noise2
write noise_sampled.raw all
destroy all

* state d, the decision on a mid code
* the latch sees vx against vr, so the reference side's noise counts too
alter vsample dc=0
alter vphi2 dc=0
alter vmsb dc=$supply
alter vrefp ac=1
alter vrefn ac=1
alter vfd ac=0
op
print v(xcomp.vx) v(xcomp.vr) v(xcomp.po) v(xt) v(xdac.bottom9) v(xdac.bottom5)

ac dec 20 227k 20g
let gain_d = abs(v(xcomp.vx)/v(xdac.bottom9))
meas ac gain_decision find gain_d at=227k
set gain_decision = $&gain_decision

noise v(xcomp.vx,xcomp.vr) vrefp dec 20 227k 20g 1
setplot noise2
write noise_decision.raw all
destroy all

* impedance of vx and vr to 1 a at the band's lower edge, for the capacitance as c2's switches open
* there c2 is 18 megohm against some 50 kohm at po or podummy, so the far plate counts as held
alter vrefp ac=0
alter vrefn ac=0
alter ivx ac=1
ac lin 1 227k 227k
let probe_hz = real(frequency)
let z_vx_real = real(v(xcomp.vx))
let z_vx_imag = imag(v(xcomp.vx))
set probe_hz = $&probe_hz
set z_vx_real = $&z_vx_real
set z_vx_imag = $&z_vx_imag
destroy all
alter ivx ac=0
alter ivr ac=1
ac lin 1 227k 227k
let z_vr_real = real(v(xcomp.vr))
let z_vr_imag = imag(v(xcomp.vr))
set z_vr_real = $&z_vr_real
set z_vr_imag = $&z_vr_imag
destroy all

* latch integration from lclk rising with both inputs at vcml
* the integration ends when x1 or x2, whichever falls first, has fallen by a pmos threshold and the
* cross-coupled pair takes over
* 1e6 h on xt stopped the fast corner's first time step, and 1 h is still open over 8 ns
* the latch input on vx, all its fingers, is found by weir.noise in the netlist
save v(lclk) v(xcomp.x1) v(xcomp.x2) LATCH_PROBES
alter lxt 1
tran 2p 8n
let half = $supply/2
let trip = $supply - 0.45
meas tran t_clock when v(lclk)=half rise=1
let x_low = (v(xcomp.x1) + v(xcomp.x2) - abs(v(xcomp.x1) - v(xcomp.x2))) / 2
meas tran t_trip when x_low=trip fall=1
let gm_input = LATCH_GM
let id_input = LATCH_ID
meas tran gm_latch avg gm_input from=t_clock to=t_trip
meas tran id_latch avg id_input from=t_clock to=t_trip
let t_integrate = t_trip - t_clock
set gm_latch = $&gm_latch
set id_latch = $&id_latch
set t_integrate = $&t_integrate

echo "col_v = $col" > noise_op.txt
echo "c1_f = $c1" >> noise_op.txt
echo "probe_hz = $probe_hz" >> noise_op.txt
echo "z_vx_real_ohm = $z_vx_real" >> noise_op.txt
echo "z_vx_imag_ohm = $z_vx_imag" >> noise_op.txt
echo "z_vr_real_ohm = $z_vr_real" >> noise_op.txt
echo "z_vr_imag_ohm = $z_vr_imag" >> noise_op.txt
echo "gain_sampled = $gain_sampled" >> noise_op.txt
echo "f_preamp_hz = $f_preamp" >> noise_op.txt
echo "gain_decision = $gain_decision" >> noise_op.txt
echo "gm_latch_s = $gm_latch" >> noise_op.txt
echo "id_latch_a = $id_latch" >> noise_op.txt
echo "t_integrate_s = $t_integrate" >> noise_op.txt
echo "swing_v = 0.45" >> noise_op.txt
.endc
.end
