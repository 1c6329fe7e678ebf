* a small comparator core whose every device falls under one grouping rule
.subckt amp XT PO VBC VDDA VSS
xin n1 XT VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15
xcas PO VBC n1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.25
xload VDDA PO VSS sky130_fd_pr__res_high_po_0p35 l=10
.ends amp

.subckt comparator_core XT CMP VCM VBC PHI1 PHI2 LCLK VDDA VSS
xa XT PO VBC VDDA VSS amp

* phase inverter and the switch that it drives
xinvp phb PHI1 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
xinvn phb PHI1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xsw PO phb XT VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15

* a pass gate's output is no phase
xpass sig PHI1 VCM VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xuse q sig VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

xs5 VX PHI2 VCM VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
xc2 VX PO sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* dummy side
xs6 VR PHI2 VCM VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
xc3 VR PODUMMY sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xrr VDDA PODUMMY VSS sky130_fd_pr__res_high_po_0p35 l=10

* latch, its vx input in two fingers
xtail tail LCLK VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15
xleft p1 VX tail VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5
xleft2 p1 VX tail VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5
m3 p2 VR tail VSS sky130_fd_pr__nfet_01v8__model w=4 l=0.5
xo CMP p1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends comparator_core
