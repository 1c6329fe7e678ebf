.subckt pixel COL FD ROW VPIX VSS
* gm/id 9, l 0.5: gm + gmb of 175 us at 20 ua on every corner
xsf drain FD COL VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* row select, active low
* a pmos row switch keeps .noise valid: the kit gives a fully-on nfet_g5v0d10v5 negative thermal noise
xrow drain ROW VPIX VPIX sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends
