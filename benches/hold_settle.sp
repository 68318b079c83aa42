hold settling, leakage and pedestal, and hold droop under the first integrator

.param tstep=1n
.param vcm=0.55

* the powered-down detector floats by design; 1 TOhm to ground on every node lets the operating
* point converge, and its 1 pA a node is below the holds' own leakage
.options rshunt=1e12

* supply and sample controls
vdd vdd 0 {vdd}
vshr shr_in 0 pwl(0 0 0.2u 0 0.201u {vdd} 0.6u {vdd} 0.601u 0
+ 1.4u 0 1.401u {vdd} 1.8u {vdd} 1.801u 0
+ 2.6u 0 2.601u {vdd} 3.0u {vdd} 3.001u 0
+ 3.8u 0 3.801u {vdd} 4.2u {vdd} 4.201u 0)
vshs shs_in 0 pwl(0 0 0.8u 0 0.801u {vdd} 1.2u {vdd} 1.201u 0
+ 2.0u 0 2.001u {vdd} 2.4u {vdd} 2.401u 0
+ 3.2u 0 3.201u {vdd} 3.6u {vdd} 3.601u 0
+ 4.4u 0 4.401u {vdd} 4.8u {vdd} 4.801u 0)
xdr vdd 0 shr_in shr driver
xds vdd 0 shs_in shs driver

* column: reset then signal level each row, full-scale swaps, then the leakage windows
vcol src 0 pwl(0 0.18 0.8u 0.18 0.801u 0.57
+ 1.4u 0.57 1.401u 0.57 2.0u 0.57 2.001u 0.18
+ 2.6u 0.18 2.601u 0.25 3.2u 0.25 3.201u 0.85
+ 3.8u 0.85 3.801u 0.85 4.4u 0.85 4.401u 0.25
+ 5.0u 0.25 15.2u 0.25 15.201u 0.85)
rcol src col 1k
xdut vdd 0 col shr shs hr hs holds

* references
vcms vcms 0 {vcm}
rcm vcms vcm 100
ccm vcm 0 100p
vcmis vcmis 0 0.30
rcmi vcmis vcmi 100
ccmi vcmi 0 100p
vrefps vrefps 0 0.95
rrefp vrefps vrefp 100
crefp vrefp 0 100p
vrefns vrefns 0 0.15
rrefn vrefns vrefn 100
crefn vrefn 0 100p
vths vths 0 0.63
rth vths vth 100
cth vth 0 100p

* clock, wake at 100 ns, run and reset changing on rising edges as the sequencer drives them, then 96 converting cycles
vclk clk_in 0 pulse(0 {vdd} 50n 1n 1n 49n 100n)
vpd pd_in 0 pwl(0 0 100n 0 101n {vdd})
vrun run_in 0 pwl(0 0 250n 0 251n {vdd} 10651n {vdd} 10652n 0)
vrst rst_in 0 pwl(0 0 100n 0 101n {vdd} 1051n {vdd} 1052n 0)
xdclk vdd 0 clk_in clk driver
xdpd vdd 0 pd_in pd_n driver
xdrun vdd 0 run_in run driver
xdrst vdd 0 rst_in rst driver
xdoff vdd 0 0 off driver

* two columns as converting, holds open at full scale and its mirror, detector powered down
vcolm colm_src 0 {vcm}
rcolm colm_src colm 1k
xbias vdd 0 pd_n vbn vbp bias
xphases vdd 0 clk run p1 p1e p2 p2e p1b p1eb p2b p2eb strobe phases
xholds1 vdd 0 colm off off hr1 hs1 holds
xint1a vdd 0 hr1 hs1 vrefp vrefn vcm vcmi p1 p1e p2 p2e p1b p1eb p2b p2eb q1 qb1 rst pd_n vbn vbp o1p o1n int1
xquant1 vdd 0 o1p o1n strobe q1 qb1 quantizer
xdet1 vdd 0 hr1 hs1 vcm vth off off off off off off off rise1 fall1 detector
xholds2 vdd 0 colm off off hr2 hs2 holds
xint1b vdd 0 hr2 hs2 vrefp vrefn vcm vcmi p1 p1e p2 p2e p1b p1eb p2b p2eb q2 qb2 rst pd_n vbn vbp o2p o2n int1
xquant2 vdd 0 o2p o2n strobe q2 qb2 quantizer
xdet2 vdd 0 hr2 hs2 vcm vth off off off off off off off rise2 fall2 detector
cw_hr1 hr1 0 10f
cw_hs1 hs1 0 10f
cw_hr2 hr2 0 10f
cw_hs2 hs2 0 10f
cw_o1p o1p 0 5f
cw_o1n o1n 0 5f
cw_o2p o2p 0 5f
cw_o2n o2n 0 5f

* every phase rests idle while run is low, which the operating point at ss_cold finds only with this hint
.nodeset v(p1)=0 v(p1e)=0 v(p2)=0 v(p2e)=0 v(p1b)={vdd} v(p1eb)={vdd} v(p2b)={vdd} v(p2eb)={vdd} v(strobe)=0

* the open holds have no dc path, so the operating point starts them from the first row's levels
.ic v(hr)=0.18 v(hs)=0.57 v(hr1)=0.85 v(hs1)=0.25 v(hr2)=0.25 v(hs2)=0.85

.save v(src) v(hr) v(hs) v(hr1) v(hs1) v(hr2) v(hs2)
.tran {tstep} 25.4u

.control
set num_threads=1
run

* hold droop over the 96 cycles, against the cs1 sharing alone
meas tran a1r find v(hr1) at=1045n
meas tran a1s find v(hs1) at=1045n
meas tran b1r find v(hr1) at=10645n
meas tran b1s find v(hs1) at=10645n
meas tran a2r find v(hr2) at=1045n
meas tran a2s find v(hs2) at=1045n
meas tran b2r find v(hr2) at=10645n
meas tran b2s find v(hs2) at=10645n
let cm1 = 1e3*((b1r + b1s) - (a1r + a1s))/2
let cm2 = 1e3*((b2r + b2s) - (a2r + a2s))/2
let droops = vector(2)
let droops[0] = abs(cm1)
let droops[1] = abs(cm2)
let hold_cm_droop_mv = vecmax(droops)
let model = 1 - (4/4.04)^96
let ratio1 = (1 - (b1r - b1s)/(a1r - a1s))/model
let ratio2 = (1 - (b2r - b2s)/(a2r - a2s))/model
let hold_gain_ratio = ratio1
if abs(ratio2 - 1) > abs(ratio1 - 1)
  let hold_gain_ratio = ratio2
end
echo "cm_droop1_mv = $&cm1"
echo "cm_droop2_mv = $&cm2"
echo "gain_ratio1 = $&ratio1"
echo "gain_ratio2 = $&ratio2"
echo "hold_cm_droop_mv = $&hold_cm_droop_mv"
echo "hold_gain_ratio = $&hold_gain_ratio"

linearize v(src) v(hr) v(hs)
let n = 1e-9

* settling error at the end of each window, rows 1 to 3
let settle = vector(6)
let pedestal = vector(6)
let k = 0
while k < 3
  let ir = floor((1.4e-6 + k*1.2e-6 + 0.4e-6)/n + 0.5)
  let is = floor((1.4e-6 + k*1.2e-6 + 1.0e-6)/n + 0.5)
  let settle[2*k] = v(hr)[ir] - v(src)[ir]
  let settle[2*k+1] = v(hs)[is] - v(src)[is]
  let pedestal[2*k] = v(hr)[ir+50] - v(hr)[ir]
  let pedestal[2*k+1] = v(hs)[is+50] - v(hs)[is]
  let k = k + 1
end
let settle_err_mv = 1e3*vecmax(abs(settle))
let pedestal_mv = 1e3*vecmax(abs(pedestal))

* droop over 10 us with the column at the far rail
let droop_r = v(hr)[floor(5.1e-6/n+0.5)] - v(hr)[floor(15.1e-6/n+0.5)]
let droop_s = v(hs)[floor(15.3e-6/n+0.5)] - v(hs)[floor(25.3e-6/n+0.5)]
let droop = vector(2)
let droop[0] = droop_r
let droop[1] = droop_s
let leak_mv = 1e3*vecmax(abs(droop))

echo "settle_err_mv = $&settle_err_mv"
echo "leak_mv = $&leak_mv"
echo "pedestal_mv = $&pedestal_mv"
.endc
.end
