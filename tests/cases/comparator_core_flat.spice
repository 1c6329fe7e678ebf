* comparator_core flattened as an extraction writes it, for tests
.subckt comparator_core XT CMP VCM VBC PHI1 PHI2 LCLK VDDA VSS
X0 xpreamp_n1 XT VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.8 l=0.15 ad=0.116 as=0.139 pd=1.07 ps=1.25
X1 xpreamp_n1 XT VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.8 l=0.15 ad=0.116 as=0.139 pd=1.07 ps=1.25
X2 xpreamp_n1 XT VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.8 l=0.15 ad=0.116 as=0.139 pd=1.07 ps=1.25
X3 xpreamp_n1 XT VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.8 l=0.15 ad=0.116 as=0.139 pd=1.07 ps=1.25
X4 xpreamp_n1 XT VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.8 l=0.15 ad=0.116 as=0.139 pd=1.07 ps=1.25
X5 xpreamp_n1 XT VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.8 l=0.15 ad=0.116 as=0.139 pd=1.07 ps=1.25
X6 xpreamp_n1 XT VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.8 l=0.15 ad=0.116 as=0.139 pd=1.07 ps=1.25
X7 xpreamp_n1 XT VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.8 l=0.15 ad=0.116 as=0.139 pd=1.07 ps=1.25
X8 xpreamp_n1 XT VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.8 l=0.15 ad=0.116 as=0.139 pd=1.07 ps=1.25
X9 xpreamp_n1 XT VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.8 l=0.15 ad=0.116 as=0.139 pd=1.07 ps=1.25
X10 po VBC xpreamp_n1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.145 as=0.175 pd=1.5 ps=1.75
X11 po VBC xpreamp_n1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.145 as=0.175 pd=1.5 ps=1.75
X12 po VBC xpreamp_n1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.145 as=0.175 pd=1.5 ps=1.75
X13 po VBC xpreamp_n1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.145 as=0.175 pd=1.5 ps=1.75
X14 VDDA po VSS sky130_fd_pr__res_high_po_0p35 l=47
X15 po VSS sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7
X16 xautozero_phi1b PHI1 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
X17 xautozero_phi1b PHI1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
X18 xautozero_phi1d xautozero_phi1b VDDA VDDA sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
X19 xautozero_phi1d xautozero_phi1b VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
X20 xautozero_phi1e xautozero_phi1d VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
X21 xautozero_phi1e xautozero_phi1d VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
X22 po xautozero_phi1d xautozero_AZM VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=0.58 as=1.16 pd=4.29 ps=8.58
X23 po xautozero_phi1d xautozero_AZM VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=0.58 as=1.16 pd=4.29 ps=8.58
X24 XT PHI1 xautozero_AZM VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.16 as=0.32 pd=1.32 ps=2.64
X25 XT PHI1 xautozero_AZM VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.16 as=0.32 pd=1.32 ps=2.64
X26 xautozero_AZM xautozero_phi1e VCM VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
X27 xautozero_phi1b XT xautozero_phi1b VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
X28 vx po sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
X29 vx PHI2 VCM VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
X30 vr podummy sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
X31 vr PHI2 VCM VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
X32 VDDA podummy VSS sky130_fd_pr__res_high_po_0p35 l=47
X33 podummy VSS sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7
X34 podummy VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=0.58 as=1.16 pd=4.29 ps=8.58
X35 podummy VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=0.58 as=1.16 pd=4.29 ps=8.58
X36 podummy VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.145 as=0.175 pd=1.5 ps=1.75
X37 podummy VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.145 as=0.175 pd=1.5 ps=1.75
X38 podummy VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.145 as=0.175 pd=1.5 ps=1.75
X39 podummy VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.145 as=0.175 pd=1.5 ps=1.75
X40 tail LCLK VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
X41 p1 vx tail VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.29 as=0.58 pd=2.29 ps=4.58
X42 p1 vx tail VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.29 as=0.58 pd=2.29 ps=4.58
X43 p2 vr tail VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.29 as=0.58 pd=2.29 ps=4.58
X44 p2 vr tail VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.29 as=0.58 pd=2.29 ps=4.58
X45 x1 x2 p1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
X46 x2 x1 p2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
X47 x1 x2 VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
X48 x2 x1 VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
X49 x1 LCLK VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
X50 x2 LCLK VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
X51 p1 LCLK VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
X52 p2 LCLK VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
X53 s x1 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
X54 s x1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
X55 r x2 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
X56 r x2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
X57 q1 r VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
X58 q qb q1 VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
X59 q r VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
X60 q qb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
X61 q5 s VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
X62 qb q q5 VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
X63 qb s VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
X64 qb q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
X65 CMP qb VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
X66 CMP qb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cw0 XT 0 1.3e-15
Cw1 PO 0 2.1e-15
Cw2 VX PO 4e-16
Cw3 XT xautozero_AZM 2e-16
.ends comparator_core
