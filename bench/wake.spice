wake: power-down in c13 of a frame, released between clock edges, then four conversions
.include harness.spice
.include replica.spice

vpd pd_s 0 pwl(0 0 2.59u 0 2.5902u {vdd} 3.60u {vdd} 3.6002u 0)
rpd pd_s pd 100
vfd fd_s 0 pwl(0 2 1u 2)

.control
set num_threads=1

* fd for a mid-range column level
dc vfd 0.8 3.2 0.01
meas dc level find v(fd_s) when v(colr)=1.0
alter @vfd[pwl] = [ 0 $&level 1e-6 $&level ]

save v(col) v(pd) v(xcol.phi2) v(drdy) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9)
tran 1n 8.3u
set wr_singlescale
set wr_vecnames
wrdata wake.txt v(col) v(pd) v(xcol.phi2) v(drdy) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9)
.endc
.end
