levels: eight dc levels across the input range on the whole column
.include harness.spice
.include replica.spice

vpd pd 0 0
vfd fd_s 0 pwl(0 2 1u 2)

.control
set num_threads=1

* fd for each column level, from a dc sweep of the same column
dc vfd 0.8 3.2 0.01
let p = vector(32)
let k = 0
while k < 8
  let target = 0.62 + k * 0.76 / 7
  meas dc level find v(fd_s) when v(colr)=target
  let p[4 * k] = k * 1e-6 + 0.13e-6
  let p[4 * k + 1] = level
  let p[4 * k + 2] = (k + 1) * 1e-6 + 0.129e-6
  let p[4 * k + 3] = level
  let k = k + 1
end
let p[0] = 0
alter @vfd[pwl] = p

save v(col) v(xcol.phi2) v(drdy) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9)
tran 1n 8.75u
set wr_singlescale
set wr_vecnames
wrdata levels.txt v(col) v(xcol.phi2) v(drdy) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9)
.endc
.end
