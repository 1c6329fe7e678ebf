.subckt comparator_preamp XT PO VBC VDDA VSS
xm1 n1 XT VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9
* gm/id 20, l 0.15: lvt for a quarter of the standard device's flicker at 1 mhz, small cgs on xt
xm2 PO VBC n1 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.25 nf=4 ad=0.58 as=0.70 pd=6.0 ps=7.0
* gm/id 14, l 0.25: cascode, keeps miller capacitance off xt

* the load is a resistor to vdda rather than a current source, so the gain holds over the swing at t2
xrl VDDA PO VSS sky130_fd_pr__res_high_po_0p35 l=47
* gain 15 to 24 with the input device over the corners and crossings
xcl PO VSS sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7
* with c2 sets the noise bandwidth and a 4 ns pole

* clamp, off near the trip point
* po rises to vdda whenever xt lies below its trip point, and c2 copies that swing onto vx. this clamp holds po
* about 0.45 v below vdda at every corner, above the levels where a trial decides. its gate is static, so po at
* a trip point is po at the sample whatever current it takes.
xk1 kc G PO VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
* l 0.35, the shortest lvt pmos: 15 pa at the autozero point at tt
xk2 kc VBC VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* switch, off with vbc in power-down, where po sits at vdda
xk3 G G VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=3 ad=0.12 as=0.12 pd=1.42 ps=1.42
* gm/id 3, l 3: diode whose overdrive sets the clamp's distance below vdda
xk4 G VBC VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=6 ad=0.15 as=0.15 pd=1.6 ps=1.6
* gm/id 4, l 6: copy of one finger of the vbc diode, 2 ua
.ends comparator_preamp

.subckt comparator_level VCML VBC VDDA VSS
* replica of the preamp at a quarter of its current, tapped a fifth of the way up its load
* vcml sits about 0.2 v above po's autozero level at every corner, the middle of vx's swing
xa1 VDDA t1 VSS sky130_fd_pr__res_high_po_0p35 l=37.6
xa2 t1 t2 VSS sky130_fd_pr__res_high_po_0p35 l=37.6
xa3 t2 t3 VSS sky130_fd_pr__res_high_po_0p35 l=37.6
xa4 t3 VCML VSS sky130_fd_pr__res_high_po_0p35 l=37.6
xa5 VCML ap VSS sky130_fd_pr__res_high_po_0p35 l=37.6
* four times the preamp load in five equal strips
xa6 ap VBC an VSS sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
* gm/id 14, l 0.25: one finger of the cascode
xa7 an ap VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
* gm/id 19, l 0.15: two fingers of the input device at its current density, diode-connected as in autozero
.ends comparator_level

.subckt comparator_autozero PO XT VCM PHI1 VDDA VSS
* phase chain, minimum inverters with a double one on xs1's gate
* xs2 opens on phi1 itself, xs1 one gate later, so that xs1's charge never reaches xt. the middle node goes
* to vcm only after xs1 is open.
xi1 PHI1B PHI1 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xi2 PHI1B PHI1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xi3 PHI1D PHI1B VDDA VDDA sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xi4 PHI1D PHI1B VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xi5 PHI1E PHI1D VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xi6 PHI1E PHI1D VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* t-switch, middle held at vcm while open
xs1 PO PHI1D AZM VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
* switch, l 0.15: wide for phase margin, its charge goes to po
xs2 XT PHI1 AZM VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=2 ad=0.32 as=0.64 pd=2.64 ps=5.28
* switch, l 0.15: 60 degrees at slow with cap-high c1, two fingers so that xt has one small diffusion
xs3 AZM PHI1E VCM VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* switch, l 0.15: minimum size, holds the middle node

* xs2's charge is taken back by a gate capacitor on xt driven from phi1b, not by a dummy switch, because
* each n diffusion on xt leaks about 5 pa/um2 at ff and 105 c and a dummy's two diffusions tripled the droop
xs4 PHI1B XT PHI1B VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* minimum size: with the phi1b wiring beside xt it leaves the extracted core's pedestal within 3 mv
.ends comparator_autozero

.subckt comparator_sample PO VX VCML PHI2 PHI2B VDDA VSS
xc2 VX PO sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
xs5 VX PHI2 VCML VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* switch, l 0.15: lvt, with xs6 about 20 kohm at ss, 1.62 v, -40 c from 0.75 to 1 v
xs6 VX PHI2B VCML VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
* switch, l 0.35: the nmos alone is 0.55 mohm there at 0.9 v
.ends comparator_sample

.subckt comparator_core XT CMP VCM VBC PHI1 PHI2 LCLK VDDA VSS
xpreamp XT PO VBC VDDA VSS comparator_preamp
xautozero PO XT VCM PHI1 VDDA VSS comparator_autozero
xlevel VCML VBC VDDA VSS comparator_level

* c2 and its dummy on the reference input
* the dummy c2 sits on a copy of po's load, so that the latch's kickback moves vx and vr alike
* both reset to vcml, which keeps vx = vcml + a (po - po(t2)) within the rails
xsample PO VX VCML PHI2 PHI2B VDDA VSS comparator_sample
xreference PODUMMY VR VCML PHI2 PHI2B VDDA VSS comparator_sample
* two minimum inverters in parallel, one each side of the axis, so that phi2b reaches vx and vr alike
xi7 PHI2B PHI2 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xi8 PHI2B PHI2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xi9 PHI2B PHI2 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xi10 PHI2B PHI2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrr VDDA PODUMMY VSS sky130_fd_pr__res_high_po_0p35 l=47
xcr PODUMMY VSS sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7
xdr1 PODUMMY VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
* off, copy of xs1's junction on po
xdr2 PODUMMY VSS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.25 nf=4 ad=0.58 as=0.70 pd=6.0 ps=7.0
* off, copy of xm2's drain on po
xdr3 VDDA VDDA PODUMMY VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
* off, copy of xk1's source on po. its drain is on vdda, where podummy sits, because from podummy to vss it
* leaked 0.7 ua in power-down at fast

* strongarm, its cross-coupled pair and reset devices at minimum size for fast regeneration
xl1 tail LCLK VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
* tail switch, l 0.15: evaluates on lclk, two fingers so that the tail diffusion sits on the axis
xl2 p1 VX tail VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 nf=2 ad=2.4 as=2.4 pd=9.2 ps=9.2
* l 0.5, w 8: its threshold mismatch sets most of the offset, ten times the cross-coupled pair's per mv
xl3 p2 VR tail VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 nf=2 ad=2.4 as=2.4 pd=9.2 ps=9.2
* l 0.5, w 8: as xl2, lvt so that it regenerates from vcml at slow
xd1 p1 VSS p1 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.8 as=1.8 pd=8.9 ps=8.9
xd2 p1 VSS p1 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.8 as=1.8 pd=8.9 ps=8.9
xd3 p2 VSS p2 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.8 as=1.8 pd=8.9 ps=8.9
xd4 p2 VSS p2 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.8 as=1.8 pd=8.9 ps=8.9
* end dummies of the input pair, so that every finger sees the same diffusion on either side
xl4 x1 x2 p1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xl5 x2 x1 p2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xl6 x1 x2 VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xl7 x2 x1 VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr1 x1 LCLK VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xr2 x2 LCLK VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xr3 p1 LCLK VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xr4 p2 LCLK VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58

* buffers keep the sr latch's state off x1 and x2, minimum inverters
* without them the latch's miller charge slowed the side that had to flip, about 10 mv of hysteresis at vx
xb1 s x1 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xb2 s x1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xb3 r x2 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xb4 r x2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* sr latch of minimum nor gates, holds the decision through reset
xq1 q1 r VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xq2 q qb q1 VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xq3 q r VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xq4 q qb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xq5 q5 s VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xq6 qb q q5 VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xq7 qb s VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xq8 qb q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* output driver for the controller input and its wire
xo1 CMP qb VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xo2 CMP qb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends comparator_core
