* comparator_core flattened as an extraction writes it, for tests
.subckt comparator_core XT CMP VCM VBC PHI1 PHI2 LCLK VDDA VSS
X0 xpreamp_n1 XT VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.145 as=0.18125 pd=1.29 ps=1.6125
X1 xpreamp_n1 XT VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.145 as=0.18125 pd=1.29 ps=1.6125
X2 xpreamp_n1 XT VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.145 as=0.18125 pd=1.29 ps=1.6125
X3 xpreamp_n1 XT VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.145 as=0.18125 pd=1.29 ps=1.6125
X4 xpreamp_n1 XT VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.145 as=0.18125 pd=1.29 ps=1.6125
X5 xpreamp_n1 XT VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.145 as=0.18125 pd=1.29 ps=1.6125
X6 xpreamp_n1 XT VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.145 as=0.18125 pd=1.29 ps=1.6125
X7 xpreamp_n1 XT VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.145 as=0.18125 pd=1.29 ps=1.6125
X8 po VBC xpreamp_n1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.145 as=0.175 pd=1.5 ps=1.75
X9 po VBC xpreamp_n1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.145 as=0.175 pd=1.5 ps=1.75
X10 po VBC xpreamp_n1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.145 as=0.175 pd=1.5 ps=1.75
X11 po VBC xpreamp_n1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.145 as=0.175 pd=1.5 ps=1.75
X12 VDDA po VSS sky130_fd_pr__res_high_po_0p35 l=47
X13 po VSS sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7
X14 xpreamp_kc xpreamp_g po VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
X15 xpreamp_kc VBC VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
X16 xpreamp_g xpreamp_g VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=3 ad=0.12 as=0.12 pd=1.42 ps=1.42
X17 xpreamp_g VBC VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=6 ad=0.15 as=0.15 pd=1.6 ps=1.6
X18 xautozero_phi1b PHI1 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
X19 xautozero_phi1b PHI1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
X20 xautozero_phi1d xautozero_phi1b VDDA VDDA sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
X21 xautozero_phi1d xautozero_phi1b VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
X22 xautozero_phi1e xautozero_phi1d VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
X23 xautozero_phi1e xautozero_phi1d VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
X24 po xautozero_phi1d xautozero_AZM VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=0.58 as=1.16 pd=4.29 ps=8.58
X25 po xautozero_phi1d xautozero_AZM VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=0.58 as=1.16 pd=4.29 ps=8.58
X26 XT PHI1 xautozero_AZM VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.16 as=0.32 pd=1.32 ps=2.64
X27 XT PHI1 xautozero_AZM VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.16 as=0.32 pd=1.32 ps=2.64
X28 xautozero_AZM xautozero_phi1e VCM VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
X29 xautozero_phi1b XT xautozero_phi1b VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
X30 VDDA xlevel_t1 VSS sky130_fd_pr__res_high_po_0p35 l=37.6
X31 xlevel_t1 xlevel_t2 VSS sky130_fd_pr__res_high_po_0p35 l=37.6
X32 xlevel_t2 xlevel_t3 VSS sky130_fd_pr__res_high_po_0p35 l=37.6
X33 xlevel_t3 vcml VSS sky130_fd_pr__res_high_po_0p35 l=37.6
X34 vcml xlevel_ap VSS sky130_fd_pr__res_high_po_0p35 l=37.6
X35 xlevel_ap VBC xlevel_an VSS sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
X36 xlevel_an xlevel_ap VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.145 as=0.29 pd=1.29 ps=2.58
X37 xlevel_an xlevel_ap VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.145 as=0.29 pd=1.29 ps=2.58
X38 vx po sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
X39 vx PHI2 vcml VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
X40 vx phi2b vcml VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
X41 vr podummy sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
X42 vr PHI2 vcml VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
X43 vr phi2b vcml VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
X44 phi2b PHI2 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
X45 phi2b PHI2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
X46 phi2b PHI2 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
X47 phi2b PHI2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
X48 VDDA podummy VSS sky130_fd_pr__res_high_po_0p35 l=47
X49 podummy VSS sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7
X50 podummy VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=0.58 as=1.16 pd=4.29 ps=8.58
X51 podummy VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=0.58 as=1.16 pd=4.29 ps=8.58
X52 podummy VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.145 as=0.175 pd=1.5 ps=1.75
X53 podummy VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.145 as=0.175 pd=1.5 ps=1.75
X54 podummy VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.145 as=0.175 pd=1.5 ps=1.75
X55 podummy VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.145 as=0.175 pd=1.5 ps=1.75
X56 VDDA VDDA podummy VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
X57 tail LCLK VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.145 as=0.29 pd=1.29 ps=2.58
X58 tail LCLK VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.145 as=0.29 pd=1.29 ps=2.58
X59 p1 vx tail VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.2 as=1.2 pd=4.6 ps=4.6
X60 p1 vx tail VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.2 as=1.2 pd=4.6 ps=4.6
X61 p2 vr tail VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.2 as=1.2 pd=4.6 ps=4.6
X62 p2 vr tail VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.2 as=1.2 pd=4.6 ps=4.6
X63 p1 VSS p1 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.8 as=1.8 pd=8.9 ps=8.9
X64 p1 VSS p1 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.8 as=1.8 pd=8.9 ps=8.9
X65 p2 VSS p2 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.8 as=1.8 pd=8.9 ps=8.9
X66 p2 VSS p2 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.8 as=1.8 pd=8.9 ps=8.9
X67 x1 x2 p1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
X68 x2 x1 p2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
X69 x1 x2 VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
X70 x2 x1 VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
X71 x1 LCLK VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
X72 x2 LCLK VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
X73 p1 LCLK VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
X74 p2 LCLK VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
X75 s x1 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
X76 s x1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
X77 r x2 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
X78 r x2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
X79 q1 r VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
X80 q qb q1 VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
X81 q r VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
X82 q qb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
X83 q5 s VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
X84 qb q q5 VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
X85 qb s VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
X86 qb q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
X87 CMP qb VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
X88 CMP qb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cw0 XT 0 1.3e-15
Cw1 PO 0 2.1e-15
Cw2 VX PO 4e-16
Cw3 XT xautozero_AZM 2e-16
.ends comparator_core
