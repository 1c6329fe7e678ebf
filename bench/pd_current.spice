pd_current: analog supply current with the column held in power-down
.include harness.spice

vpd pd 0 {vdd}
vfd fd_s 0 2.0

.control
set num_threads=1
save i(vdda)
tran 1n 1u
meas tran iavg avg i(vdda) from=0.8u to=1u
let ivdda_ua = -iavg * 1e6
echo "ivdda_ua = $&ivdda_ua"
.endc
.end
