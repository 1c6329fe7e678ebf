.subckt sf_load COL VBN VBNC VSS
xm1 mid VBN VSS VSS sky130_fd_pr__nfet_01v8 w=8.4 l=4 nf=10 ad=1.34 as=1.34 pd=11.76 ps=11.76
* gm/id 6, l 4: low sink noise, ten fingers of the bias diode
xm2 COL VBNC mid VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
* gm/id 16, l 0.5: small vdsat for headroom at col 0.6 v
.ends
