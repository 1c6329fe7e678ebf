cdac bit weights for the column model

* supplies, references and the sampled column
vdda vdda 0 {vdd}
vrefp vrefp_s 0 dc 1.4 ac 1
rrefp vrefp_s vrefp 10
vrefn vrefn_s 0 dc 0.6 ac 0
rrefn vrefn_s vrefn 10
vcm vcm_s 0 0.9
rcm vcm_s vcm 50
vcol col_s 0 dc 1.0 ac 0
rcol col_s col 100
vaz az 0 0.7

* dc paths for the floating top plate and bridge node, far above their reactance at 1 MHz
rxt xt az 1g
rbridge xdac.bridge vcm 1g

* trial code from resistors, so that one instance and one mismatch draw give every weight
rsample sample 0 100
rphi1 phi1 0 100
rup9 vdda d9 1e12
rdown9 d9 0 100
rup8 vdda d8 1e12
rdown8 d8 0 100
rup7 vdda d7 1e12
rdown7 d7 0 100
rup6 vdda d6 1e12
rdown6 d6 0 100
rup5 vdda d5 1e12
rdown5 d5 0 100
rup4 vdda d4 1e12
rdown4 d4 0 100
rup3 vdda d3 1e12
rdown3 d3 0 100
rup2 vdda d2 1e12
rdown2 d2 0 100
rup1 vdda d1 1e12
rdown1 d1 0 100
rup0 vdda d0 1e12
rdown0 d0 0 100

xdac col vrefp vrefn vcm xt d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 sample phi1 vdda 0 cdac
* estimated comparator input and its open phi1 switch
cinput xt 0 15f
xhold xt 0 az 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
set num_threads=1

* each bit alone on VREFP, the rest on VREFN
let weight = vector(10)
let k = 0
while k < 10
  set up = rup$&k
  set down = rdown$&k
  alter $up = 100
  alter $down = 1e12
  ac lin 1 1meg 1meg
  let weight[k] = real(v(xt))
  alter $up = 1e12
  alter $down = 100
  let k = k + 1
end

* every bottom plate on VREFN, dummy included
alter vrefp ac = 0
alter vrefn ac = 1
ac lin 1 1meg 1meg
let total = real(v(xt))

let weight = weight / total
let k = 0
while k < 10
  let share = weight[k]
  echo "weight$&k = $&share"
  let k = k + 1
end
echo "total_v = $&total"
.endc
.end
