* replica follower, sink and bias on their own supplies, for the dc search of fd levels
vrepa repa 0 {vdd}
vrepix repix 0 {vpix}
irep repa irep 2u
xrepbias irep 0 vbnr vbncr vbpr vbcr vcmr repa 0 bias_gen
xreppix colr fd_s 0 repix 0 pixel
xrepload colr vbnr vbncr 0 sf_load
crep colr 0 1p
