step: a 20 mv column step 2 ns after phi1 falls, at four pedestals a quarter lsb apart
.include harness.spice
.include replica.spice

vpd pd 0 0
vfd fd_s 0 pwl(0 2 1u 2)

.control
set num_threads=1

* fd for each pedestal and for the pedestal plus 20 mv
dc vfd 0.8 3.2 0.005
let p = vector(32)
let n = 0
let j = 0
while j < 4
  let base = 1.0 + j * 0.8 / 4096
  let top = base + 0.02
  meas dc low find v(fd_s) when v(colr)=base
  meas dc high find v(fd_s) when v(colr)=top

* frame 2j converts the pedestal, frame 2j+1 the pedestal with the step 3 ns after its phi1 clock edge
  let start = 2 * j * 1e-6 + 0.129e-6
  let edge = (2 * j + 2) * 1e-6 + 0.003e-6
  let p[n] = start
  let p[n + 1] = low
  let p[n + 2] = edge
  let p[n + 3] = low
  let p[n + 4] = edge + 0.2e-9
  let p[n + 5] = high
  let p[n + 6] = edge + 0.125e-6
  let p[n + 7] = high
  let n = n + 8
  let j = j + 1
end
let p[0] = 0
alter @vfd[pwl] = p

save v(col) v(fd_s) v(xcol.phi1) v(xcol.phi2) v(xcol.xcomp.vx) v(drdy) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9)
tran 1n 8.75u
set wr_singlescale
set wr_vecnames
wrdata step.txt v(col) v(fd_s) v(xcol.phi1) v(xcol.phi2) v(xcol.xcomp.vx) v(drdy) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9)
.endc
.end
