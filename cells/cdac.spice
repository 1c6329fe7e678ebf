.subckt cdac COL VREFP VREFN VCM XT D9 D8 D7 D6 D5 D4 D3 D2 D1 D0 SAMPLE PHI1 VDDA VSS

* msb array
xc9_0 XT BOTTOM9 sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xc9_1 XT BOTTOM9 sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xc9_2 XT BOTTOM9 sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xc9_3 XT BOTTOM9 sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xc9_4 XT BOTTOM9 sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xc9_5 XT BOTTOM9 sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xc9_6 XT BOTTOM9 sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xc9_7 XT BOTTOM9 sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xc8_0 XT BOTTOM8 sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xc8_1 XT BOTTOM8 sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xc8_2 XT BOTTOM8 sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xc8_3 XT BOTTOM8 sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xc7_0 XT BOTTOM7 sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xc7_1 XT BOTTOM7 sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xc6_0 XT BOTTOM6 sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05

* bridge
* sized for 64 units plus about 2.7 fF on the bridge node (wire estimate and reset junctions)
xcbridge XT BRIDGE sky130_fd_pr__cap_mim_m3_1 w=1.01 l=1.13

* lsb array
xc5_0 BRIDGE BOTTOM5 sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xc5_1 BRIDGE BOTTOM5 sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xc5_2 BRIDGE BOTTOM5 sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xc5_3 BRIDGE BOTTOM5 sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xc5_4 BRIDGE BOTTOM5 sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xc5_5 BRIDGE BOTTOM5 sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xc5_6 BRIDGE BOTTOM5 sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xc5_7 BRIDGE BOTTOM5 sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xc5_8 BRIDGE BOTTOM5 sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xc5_9 BRIDGE BOTTOM5 sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xc5_10 BRIDGE BOTTOM5 sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xc5_11 BRIDGE BOTTOM5 sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xc5_12 BRIDGE BOTTOM5 sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xc5_13 BRIDGE BOTTOM5 sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xc5_14 BRIDGE BOTTOM5 sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xc5_15 BRIDGE BOTTOM5 sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xc5_16 BRIDGE BOTTOM5 sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xc5_17 BRIDGE BOTTOM5 sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xc5_18 BRIDGE BOTTOM5 sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xc5_19 BRIDGE BOTTOM5 sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xc5_20 BRIDGE BOTTOM5 sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xc5_21 BRIDGE BOTTOM5 sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xc5_22 BRIDGE BOTTOM5 sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xc5_23 BRIDGE BOTTOM5 sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xc5_24 BRIDGE BOTTOM5 sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xc5_25 BRIDGE BOTTOM5 sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xc5_26 BRIDGE BOTTOM5 sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xc5_27 BRIDGE BOTTOM5 sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xc5_28 BRIDGE BOTTOM5 sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xc5_29 BRIDGE BOTTOM5 sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xc5_30 BRIDGE BOTTOM5 sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xc5_31 BRIDGE BOTTOM5 sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xc4_0 BRIDGE BOTTOM4 sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xc4_1 BRIDGE BOTTOM4 sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xc4_2 BRIDGE BOTTOM4 sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xc4_3 BRIDGE BOTTOM4 sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xc4_4 BRIDGE BOTTOM4 sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xc4_5 BRIDGE BOTTOM4 sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xc4_6 BRIDGE BOTTOM4 sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xc4_7 BRIDGE BOTTOM4 sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xc4_8 BRIDGE BOTTOM4 sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xc4_9 BRIDGE BOTTOM4 sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xc4_10 BRIDGE BOTTOM4 sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xc4_11 BRIDGE BOTTOM4 sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xc4_12 BRIDGE BOTTOM4 sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xc4_13 BRIDGE BOTTOM4 sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xc4_14 BRIDGE BOTTOM4 sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xc4_15 BRIDGE BOTTOM4 sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xc3_0 BRIDGE BOTTOM3 sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xc3_1 BRIDGE BOTTOM3 sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xc3_2 BRIDGE BOTTOM3 sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xc3_3 BRIDGE BOTTOM3 sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xc3_4 BRIDGE BOTTOM3 sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xc3_5 BRIDGE BOTTOM3 sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xc3_6 BRIDGE BOTTOM3 sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xc3_7 BRIDGE BOTTOM3 sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xc2_0 BRIDGE BOTTOM2 sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xc2_1 BRIDGE BOTTOM2 sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xc2_2 BRIDGE BOTTOM2 sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xc2_3 BRIDGE BOTTOM2 sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xc1_0 BRIDGE BOTTOM1 sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xc1_1 BRIDGE BOTTOM1 sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xc0_0 BRIDGE BOTTOM0 sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
xcdummy BRIDGE BOTTOMDUMMY sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05

* bridge reset
* the node rises to about 1.65 v in a trial, above VDDA on the 1.62 v corners, where an lvt pmos gated from
* VDDA passes 17 na into VCM at ff and 105 c. a standard pmos takes the node down from the top of its range
* and the nmos carries it the last 0.3 v to VCM.
xresetn BRIDGE PHI1 VCM VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 nf=2 ad=0.145 as=0.29 pd=1.58 ps=3.16
* gm/id 15 at vgs 0.72, l 0.5: lvt, two narrow fingers, 76 kohm at slow with vcm at 0.9 v, 1.5 pa off at fast
* with the node at 0.12 v, drain junction and overlap within the 2.7 ff that Cb allows for
xresetp BRIDGE PHI1BAR VCM VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* gm/id 2.3 at vsg 1.6, l 0.35: 6 pa off with the node at 1.64 v at ff, 105 c and 1.62 v, 30 na per um at l 0.15
* logic, pmos at l 0.25 against leakage at 105 c: minimum size on PHI1
xphi1barp PHI1BAR PHI1 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xphi1barn PHI1BAR PHI1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bottom-plate switches
xswitch9 BOTTOM9 COL VREFP VREFN D9 TGN TGP REF REFB VDDA VSS cdac_switch weight=8
xswitch8 BOTTOM8 COL VREFP VREFN D8 TGN TGP REF REFB VDDA VSS cdac_switch weight=4
xswitch7 BOTTOM7 COL VREFP VREFN D7 TGN TGP REF REFB VDDA VSS cdac_switch weight=2
xswitch6 BOTTOM6 COL VREFP VREFN D6 TGN TGP REF REFB VDDA VSS cdac_switch weight=1
xswitch5 BOTTOM5 COL VREFP VREFN D5 TGN TGP REF REFB VDDA VSS cdac_switch weight=8
xswitch4 BOTTOM4 COL VREFP VREFN D4 TGN TGP REF REFB VDDA VSS cdac_switch weight=4
xswitch3 BOTTOM3 COL VREFP VREFN D3 TGN TGP REF REFB VDDA VSS cdac_switch weight=2
xswitch2 BOTTOM2 COL VREFP VREFN D2 TGN TGP REF REFB VDDA VSS cdac_switch weight=1
xswitch1 BOTTOM1 COL VREFP VREFN D1 TGN TGP REF REFB VDDA VSS cdac_switch weight=1
xswitch0 BOTTOM0 COL VREFP VREFN D0 TGN TGP REF REFB VDDA VSS cdac_switch weight=1
xswitchdummy BOTTOMDUMMY COL VREFP VREFN VSS TGN TGP REF REFB VDDA VSS cdac_switch weight=1

* tg and reference enables
* the tg closes only after REF falls and REF rises only after TGP is high, so the input switch and
* the reference switches never conduct together on either edge of SAMPLE
* logic, pmos at l 0.25 against leakage at 105 c: minimum size on SAMPLE
xsamplebarp SAMPLEBAR SAMPLE VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsamplebarn SAMPLEBAR SAMPLE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* logic, pmos at l 0.25 against leakage at 105 c: tg on = nor(SAMPLEBAR, REF)
xtgonp1 TGONM SAMPLEBAR VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtgonp2 TGON REF TGONM VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtgonn1 TGON SAMPLEBAR VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtgonn2 TGON REF VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* logic, pmos at l 0.25 against leakage at 105 c: tg gate drivers for 33 um of switch width
xtgonbarp TGONBAR TGON VDDA VDDA sky130_fd_pr__pfet_01v8 w=1.68 l=0.25 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xtgonbarn TGONBAR TGON VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtgnp TGN TGONBAR VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtgnn TGN TGONBAR VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtgpp TGP TGN VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtgpn TGP TGN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtgpbarp TGPBAR TGP VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtgpbarn TGPBAR TGP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* logic, pmos at l 0.25 against leakage at 105 c: reference enable = nor(SAMPLE, TGPBAR)
xrefonp1 REFONM SAMPLE VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrefonp2 REFON TGPBAR REFONM VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrefonn1 REFON SAMPLE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrefonn2 REFON TGPBAR VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* logic, pmos at l 0.25 against leakage at 105 c: drive eleven cell gates each
xrefbp REFB REFON VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrefbn REFB REFON VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrefp REF REFB VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrefn REF REFB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* estimated wire and bottom-plate loads
cwirext XT VSS 2f
cwirebridge BRIDGE VSS 2f
cwirebottom9 BOTTOM9 VSS 1.3f
cwirebottom8 BOTTOM8 VSS 0.9f
cwirebottom7 BOTTOM7 VSS 0.7f
cwirebottom6 BOTTOM6 VSS 0.6f
cwirebottom5 BOTTOM5 VSS 3.7f
cwirebottom4 BOTTOM4 VSS 2.1f
cwirebottom3 BOTTOM3 VSS 1.3f
cwirebottom2 BOTTOM2 VSS 0.9f
cwirebottom1 BOTTOM1 VSS 0.7f
cwirebottom0 BOTTOM0 VSS 0.6f
cwirebottomdummy BOTTOMDUMMY VSS 0.6f

.ends
