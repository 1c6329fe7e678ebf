* replica follower, sink and bias on their own supplies, for the dc search of fd levels
vrepa repa 0 {vdd}
vrepix repix 0 {vpix}
irep repa irep 2u
xrepbias irep 0 vbnr vbncr vbpr vbcr vcmr repa 0 bias_gen
xreppix colr fdr 0 repix 0 pixel
xrepload colr vbnr vbncr 0 sf_load
crep colr 0 1p

* the replica's fd is servoed so that colr sits on the target, so a dc sweep of vtarget reads each fd
* level in one point. a sweep of fd itself solved the whole column at hundreds of points.
* the servo is bounded to 0 to vpix: a linear gain of 1e7 drove the pixel far outside its range during
* newton steps, and the operating point of the whole deck failed at ff, 1.62 v, -40 c
vtarget target 0 1
vrise rise target 0
brep fdr 0 v = {vpix} * (0.5 + 0.5 * tanh(1e5 * (v(rise) - v(colr))))
