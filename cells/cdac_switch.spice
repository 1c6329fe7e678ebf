.subckt cdac_switch BOT COL VREFP VREFN D TGN TGP REF REFB VDDA VSS weight=1

* input transmission gate
xtgn COL TGN BOT VSS sky130_fd_pr__nfet_01v8_lvt w={weight} l=0.15 ad={0.29*weight} as={0.29*weight} pd={2*weight+0.58} ps={2*weight+0.58}
* gm/id 20 at vgs 0.72, l 0.15: lvt, with the pmos 24 kohm um at cold ss and 0.9 v
xtgp COL TGP BOT VDDA sky130_fd_pr__pfet_01v8_lvt w={weight} l=0.35 ad={0.29*weight} as={0.29*weight} pd={2*weight+0.58} ps={2*weight+0.58}
* gm/id 5 at vsg 0.9, l 0.35: lvt, carries the upper half of the range

* reference switches
xrefn BOT GN VREFN VSS sky130_fd_pr__nfet_01v8 w={0.42*weight} l=0.15 ad={0.1218*weight} as={0.1218*weight} pd={0.84*weight+0.58} ps={0.84*weight+0.58}
* gm/id 6 at vgs 1.02, l 0.15: 14 kohm per 0.42 um at slow, tau 50 ps on a unit
xrefp BOT GP VREFP VDDA sky130_fd_pr__pfet_01v8 w={0.42*weight} l=0.15 ad={0.1218*weight} as={0.1218*weight} pd={0.84*weight+0.58} ps={0.84*weight+0.58}
* gm/id 4 at vsg 1.4, l 0.15: 17 kohm per 0.42 um at slow

* gate for the nmos, gn = nor(d, refb)
* logic, pmos at l 0.25 against leakage at 105 c: minimum size, one gate load on d
xnorp1 NORM D VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnorp2 GN REFB NORM VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnorn1 GN D VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnorn2 GN REFB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* gate for the pmos, gp = nand(d, ref)
* logic, pmos at l 0.25 against leakage at 105 c: minimum size
xnandp1 GP D VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnandp2 GP REF VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnandn1 GP D NANDM VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnandn2 NANDM REF VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

.ends
