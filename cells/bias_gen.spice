.subckt bias_gen IREF PDA VBN VBNC VBP VBC VCM VDDA VSS

* power-down inverter, minimum size
xpi pdab PDA VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xni pdab PDA VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* reference diode and vbn filter
xn1 IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=4 ad=0.24 as=0.24 pd=2.26 ps=2.26
* gm/id 6, l 4: one tenth of the sf_load sink, long for low flicker noise
xrn IREF VBN VSS sky130_fd_pr__res_high_po_0p35 l=3
* about 10 kohm, small beside the diode's 80 kohm so that it adds little noise
xcn VSS VBN VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
* about 0.85 pf: sets the filter against wake-up, since the diode slews it with iref alone
xsn IREF PDA VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* shunts iref and pulls vbn to vss through the resistor

* pmos mirror reference for the cascode gates
xnp VBP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=4 ad=0.24 as=0.24 pd=2.26 ps=2.26
* gm/id 6, l 4: copy of the reference diode, gate on the filtered vbn
xpp VBP VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* gm/id 10, l 1: diode that the vbc and vbnc branches copy
xcp VDDA VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
* about 0.8 pf filter
xsp VBP pdab VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* pulls vbp to vdda

* preamp cascode bias
xpc VBC VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=10 l=1 nf=5 ad=1.74 as=2.32 pd=13.74 ps=18.32
* gm/id 10, l 1: five copies of the vbp diode, 10 ua so that vbc charges its capacitor within the wake-up
xnc VBC VBC VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=6 nf=5 ad=0.44 as=0.58 pd=5.74 ps=7.32
* gm/id 5, l 6: diode of the preamp cascodes, five fingers for 10 ua
xcc VSS VBC VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
* about 0.85 pf: keeps the diode chain's noise off the cascode gate
xsc VBC PDA VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* pulls vbc to vss

* sink cascode bias
xpk VBNC VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* gm/id 10, l 1: copy of the vbp diode
xnk VBNC VBNC VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=9 ad=0.12 as=0.12 pd=1.42 ps=1.42
* gm/id 3, l 9: holds the sink drain near 0.4 v
xsk VBNC PDA VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* pulls vbnc to vss

* common mode
* vcm stays on in power-down, so it comes from the supply and not from iref
xpu VCM VCM VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
* equal diodes in their own wells put vcm at half the supply, 0.37 ua at fast
xpd VSS VSS VCM VCM sky130_fd_pr__pfet_01v8_lvt w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
* equal diodes in their own wells put vcm at half the supply, 0.37 ua at fast
xcm VSS VCM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=10 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
* about 1.7 pf decoupling

* common mode while converting
* after release c2 and the bridge take about 90 fc from vcm as po falls from vdda, and the divider above takes
* microseconds to restore it. this one is off in power-down and restores vcm in 75 ns at slow.
xwu vcmu PDA VDDA VDDA sky130_fd_pr__pfet_01v8 w=6 l=0.25 ad=1.74 as=1.74 pd=12.58 ps=12.58
* switch, l 0.25: at l 0.15 its leakage lifted vcm by 24 mv in power-down at fast
xpu2 VCM VCM vcmu vcmu sky130_fd_pr__pfet_01v8_lvt w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
* gm/id 12 at slow to 3 at fast, l 4: 0.9 ua for 75 ns on vcm at slow, 5.6 ua at tt, 13 ua at fast
xpd2 vcmd vcmd VCM VCM sky130_fd_pr__pfet_01v8_lvt w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
* gm/id 12 at slow to 3 at fast, l 4: equal to xpu2, so vcm stays at half the supply
xwd vcmd pdab VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* switch, l 0.15: 10 mv at 13 ua at fast, as xwu
.ends
