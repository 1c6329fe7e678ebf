wake: power-down from c13 of the first frame, released between clock edges, then six conversions
.include harness.spice

* reltol 3e-4, as levels
.options reltol=3e-4

.include replica.spice

* pd rises in c13 of frame 0, whose drdy must be withheld, and falls 15 ns after a rising clock edge
vpd pd_s 0 pwl(0 0 1.59u 0 1.5902u {vdd} 2.515u {vdd} 2.5152u 0)
rpd pd_s pd 100
vfd fd_s 0 pwl(0 2 1u 2)

.control
set num_threads=1

* fd for ideal code 464.0, inside codes 448 to 479
dc vtarget 0.962890625 0.962890625 1
let level = v(fdr)
let p = vector(4)
let p[1] = level
let p[2] = 1e-6
let p[3] = level
alter @vfd[pwl] = p

save v(col) v(pd) v(clk) v(xcol.phi2) v(drdy) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9)
+ v(xcol.vbn) v(xcol.vbnc) v(xcol.vbc) v(xcol.vcm) v(xcol.xcomp.po)
* a 4 ns step limit kept every code at fast against 1 ns, in 6% less time
tran 1n 9.15u 0 4n
set wr_singlescale
set wr_vecnames
wrdata wake.txt v(col) v(pd) v(clk) v(xcol.phi2) v(drdy) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9)
+ v(xcol.vbn) v(xcol.vbnc) v(xcol.vbc) v(xcol.vcm) v(xcol.xcomp.po)
.endc
.end
