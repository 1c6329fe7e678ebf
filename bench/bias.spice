bias generator wake-up, power-down current, vcm and noise
vdd vdda 0 {vdd}
vpix vpix 0 {vpix}
vrefsupply refsupply 0 {vdd}
iref refsupply iref dc 2u ac 1
vpd pdsrc 0 pwl(0 {vdd} 1u {vdd} 1.0002u 0)
rpd pdsrc pda 100
vrow row 0 0
vfd fdsrc 0 2.1
rfd fdsrc fd 1k

xbias iref pda vbn vbnc vbp vbc vcm vdda 0 bias_gen
xpixel col fd row vpix 0 pixel
vsense col sink 0
xload sink vbn vbnc 0 sf_load
* column line, estimated wire load
ccol col 0 1p
* probe for the follower transconductance
itest 0 col dc 0 ac 1

* preamp load and cascode, estimated next stage
vpo po 0 0.9
xpreload po vbp vdda vdda sky130_fd_pr__pfet_01v8 w=26 l=1 nf=13 ad=4.0 as=4.35 pd=30.0 ps=32.6
vcasc casc 0 0.3
xcascode po vbc casc 0 sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 nf=16 ad=1.0 as=1.06 pd=7.7 ps=8.2
* latch input and phi2 switch on vcm, estimated next stage
xlatchin 0 vcm 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

.include pixel.spice

.control
set num_threads=1
save vbn vbnc vbp vbc vcm col xload.mid i(vdd) i(vsense)
tran 1n 4u

meas tran pd_avg avg i(vdd) from=0.8u to=1u
meas tran vcm_pd_v find v(vcm) at=1u
meas tran vcm_v find v(vcm) at=3.9u
meas tran sink_final find i(vsense) at=3.9u
meas tran col_final find v(col) at=3.9u
meas tran vbn_final find v(vbn) at=3.9u
meas tran sink_500 find i(vsense) at=1.5u
meas tran col_500 find v(col) at=1.5u
meas tran col_750 find v(col) at=1.75u
meas tran col_1us find v(col) at=2u
meas tran vbnc_v find v(vbnc) at=3.9u
meas tran vbp_v find v(vbp) at=3.9u
meas tran vbc_v find v(vbc) at=3.9u
meas tran mid_v find v(xload.mid) at=3.9u
let pd_current_ua = -1e6*pd_avg
let sink_ua = 1e6*sink_final
let col_error_500ns_mv = 1e3*(col_500 - col_final)
let col_error_750ns_mv = 1e3*(col_750 - col_final)
let sink_error_500ns_pct = 100*(sink_500 - sink_final)/sink_final
let col_error_1us_mv = 1e3*(col_1us - col_final)
echo "pd_current_ua = $&pd_current_ua"
echo "vcm_pd_v = $&vcm_pd_v"
echo "vcm_v = $&vcm_v"
echo "vbn_v = $&vbn_final"
echo "vbnc_v = $&vbnc_v"
echo "vbp_v = $&vbp_v"
echo "vbc_v = $&vbc_v"
echo "sink_ua = $&sink_ua"
echo "sink_error_500ns_pct = $&sink_error_500ns_pct"
echo "col_error_500ns_mv = $&col_error_500ns_mv"
echo "col_error_750ns_mv = $&col_error_750ns_mv"
echo "col_error_1us_mv = $&col_error_1us_mv"

alter vpd pwl = [ 0 0 1u 0 ]
save all
op
noise v(vbn) iref dec 10 1k 1g
setplot noise2
let vbn_noise_uv = 1e6*onoise_total
echo "vbn_noise_uv = $&vbn_noise_uv"
noise v(vbp) iref dec 10 1k 1g
let vbp_noise_uv = 1e6*onoise_total
echo "vbp_noise_uv = $&vbp_noise_uv"
noise v(col) iref dec 10 1k 1g 1
let col_noise_uv = 1e6*onoise_total
let sink_noise_uv = 1e6*onoise_total.m.xload.xm1.msky130_fd_pr__nfet_01v8
let diode_noise_uv = 1e6*onoise_total.m.xbias.xn1.msky130_fd_pr__nfet_01v8
echo "col_noise_uv = $&col_noise_uv"
echo "col_noise_sink_uv = $&sink_noise_uv"
echo "col_noise_diode_uv = $&diode_noise_uv"

* follower transconductance and sink headroom over the column range
set gm_min = 1e9
set m1_min = 1
set m2_min = 1
alter iref acmag = 0
foreach fd 1.4 1.5 1.6 1.7 1.8 1.9 2.0 2.1 2.2 2.3 2.4 2.5 2.6 2.7 2.8 2.9 3.0
  alter vfd dc = $fd
  op
  let col_level = v(col)
  let m1 = @m.xload.xm1.msky130_fd_pr__nfet_01v8[vds] - @m.xload.xm1.msky130_fd_pr__nfet_01v8[vdsat]
  let m2 = @m.xload.xm2.msky130_fd_pr__nfet_01v8[vds] - @m.xload.xm2.msky130_fd_pr__nfet_01v8[vdsat]
  set col_level = $&col_level
  set m1 = $&m1
  set m2 = $&m2
  ac lin 1 1k 1k
  let gm = 1e6/real(v(col))
  set gm = $&gm
  if $col_level >= 0.6 and $col_level <= 1.4
    if $gm < $gm_min
      set gm_min = $gm
    end
    if $m1 < $m1_min
      set m1_min = $m1
    end
    if $m2 < $m2_min
      set m2_min = $m2
    end
  end
  destroy all
end
let tau_max = 1.05e3/$gm_min
echo "gm_gmb_min_us = $gm_min"
echo "tau_col_max_ns = $&tau_max"
echo "sink_vdsat_margin_v = $m1_min"
echo "cascode_vdsat_margin_v = $m2_min"
.endc
.end
