int1 loop gain in the integrating phase, loaded by int2
.param vcm=0.55

* supplies and references
vdd vdd 0 {vdd}
vsup1 vdd vdd1 0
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

* phi2 closed, phi1 open, running, q low
vhi hi 0 {vdd}
xdp1 vdd 0 0 p1 driver
xdp1e vdd 0 0 p1e driver
xdp2 vdd 0 hi p2 driver
xdp2e vdd 0 hi p2e driver
xdp1b vdd 0 hi p1b driver
xdp1eb vdd 0 hi p1eb driver
xdp2b vdd 0 0 p2b driver
xdp2eb vdd 0 0 p2eb driver
xdpd vdd 0 hi pd_n driver
xdrst vdd 0 0 rst driver
xdq vdd 0 0 q driver
xdqb vdd 0 hi qb driver

* holds
vhrs hrs 0 {vcm+0.3}
rhr hrs hr 1k
xchr hr 0 cap_cmim w=51.6u l=51.6u
vhss hss 0 {vcm-0.3}
rhs hss hs 1k
xchs hs 0 cap_cmim w=51.6u l=51.6u

* bias, both integrators, quantizer input pair as the load of int2
xbias vdd 0 pd_n vbn vbp bias
xint1 vdd1 0 hr hs vrefp vrefn vcm vcmi p1 p1e p2 p2e p1b p1eb p2b p2eb q qb rst pd_n vbn vbp o1p o1n int1
xint2 vdd 0 o1p o1n vrefp vrefn vcm vcmi p1 p1e p2 p2e p1b p1eb p2b p2eb q qb rst pd_n vbn vbp o2p o2n int2
xqp 0 o2p 0 0 sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xqn 0 o2n 0 0 sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
cw1 o1p 0 5f
cw2 o1n 0 5f
cw3 o2p 0 5f
cw4 o2n 0 5f

* dc paths for the nodes that only charge defines
* the returns rebuild the settled charge (vcm - vcmi on each integrating capacitor, the refresh level on
* each common-mode capacitor). they are 100 MOhm and 10 MOhm rather than 1 TOhm, because gate tunnelling
* and the nA of switch leakage at ff_hot would pull a 1 TOhm return off by volts.
e1p l1p 0 vol='v(o1p) - v(vcm) + v(vcmi)'
r1p l1p xint1.vgp 100meg
e1n l1n 0 vol='v(o1n) - v(vcm) + v(vcmi)'
r1n l1n xint1.vgn 100meg
e1c l1c 0 vol='(v(o1p) + v(o1n))/2 - v(vcm) + v(xint1.vbpl)'
r1c l1c xint1.cmc2 10meg
e1m l1m 0 vol='(v(xint1.d1) + v(xint1.d2))/2'
r1m l1m xint1.cm1 10meg
r1r1 xint1.r1a l1m 10meg
r1r2 xint1.r1b l1m 10meg
r1r3 xint1.r2a l1m 10meg
r1r4 xint1.r2b l1m 10meg
r1b1 xint1.bsp vcm 10meg
r1b2 xint1.bsn vcm 10meg
e2p l2p 0 vol='v(o2p) - v(vcm) + v(vcmi)'
r2p l2p xint2.vgp 100meg
e2n l2n 0 vol='v(o2n) - v(vcm) + v(vcmi)'
r2n l2n xint2.vgn 100meg
e2c l2c 0 vol='(v(o2p) + v(o2n))/2 - v(vcm) + v(xint2.vbpl)'
r2c l2c xint2.cmc2 10meg
e2m l2m 0 vol='(v(xint2.d1) + v(xint2.d2))/2'
r2m l2m xint2.cm1 10meg
r2r1 xint2.r1a l2m 10meg
r2r2 xint2.r1b l2m 10meg
r2r3 xint2.r2a l2m 10meg
r2r4 xint2.r2b l2m 10meg
r2b1 xint2.bsp vcm 10meg
r2b2 xint2.bsn vcm 10meg

* test currents
igp 0 xint1.vgp dc 0 ac 0
ign 0 xint1.vgn dc 0 ac 0
iop 0 o1p dc 0 ac 0
ion 0 o1n dc 0 ac 0
icm 0 xint1.cmc2 dc 0 ac 0

.control
op
* the supply current stands in for the tail current, since the extracted devices are renumbered
let iint1_ua = i(vsup1)*1e6
let vocm_v = (v(o1p) + v(o1n))/2
echo "iint1_ua = $&iint1_ua"
echo "vocm_v = $&vocm_v"

* no loop is cut: one injection at the controlling node and one at the output give the two-node
* admittance matrix Y, and T = det(Y)/det(Y0) - 1 with Y0 taking the reverse coupling in both places

* differential: virtual grounds, then outputs
alter igp acmag=1
alter ign acmag=1
alter ign acphase=180
ac dec 20 100 10g
alter igp acmag=0
alter ign acmag=0
alter iop acmag=1
alter ion acmag=1
alter ion acphase=180
ac dec 20 100 10g

* common mode: outputs, then the output common-mode node
alter ion acphase=0
ac dec 20 100 10g
alter iop acmag=0
alter ion acmag=0
alter icm acmag=1
ac dec 20 100 10g

let g1 = ac1.v(xint1.vgp) - ac1.v(xint1.vgn)
let o1 = ac1.v(o1p) - ac1.v(o1n)
let g2 = ac2.v(xint1.vgp) - ac2.v(xint1.vgn)
let o2 = ac2.v(o1p) - ac2.v(o1n)
let fwd = o1/g1
let rev = g2/o2
let ygg = 2/(g1 - rev*o1)
let yoo = 2/(o2 - fwd*g2)
let ygo = -ygg*rev
let yog = -yoo*fwd
let dm = ygo*(ygo - yog)/(ygg*yoo - ygo*ygo)
let dm_db = db(dm)
let dm_ph = cph(dm)*180/pi
let a_db = db(fwd)

let g3 = ac4.v(xint1.cmc2)
let o3 = (ac4.v(o1p) + ac4.v(o1n))/2
let g4 = ac3.v(xint1.cmc2)
let o4 = (ac3.v(o1p) + ac3.v(o1n))/2
let cfwd = o3/g3
let crev = g4/o4
let cgg = 1/(g3 - crev*o3)
let coo = 2/(o4 - cfwd*g4)
let cgo = -cgg*crev
let cog = -coo*cfwd
let cm = cgo*(cgo - cog)/(cgg*coo - cgo*cgo)
let cm_db = db(cm)
let cm_ph = cph(cm)*180/pi

* unwrap from the phase at 1 MHz, where both loops are well above unity gain
meas ac pd1 find dm_ph at=1e6
meas ac pc1 find cm_ph at=1e6
let dm_ph = dm_ph - 360*floor((pd1 + 180)/360)
let cm_ph = cm_ph - 360*floor((pc1 + 180)/360)

meas ac fu when dm_db=0 fall=1
meas ac phu find dm_ph at=fu
meas ac a10 find a_db at=10e6
meas ac fc when cm_db=0 fall=1
meas ac phc find cm_ph at=fc
let pm_deg = 180 + phu
let ugf_mhz = fu/1e6
let dc_gain_db = a_db[0]
let gbw_mhz = 10*10^(a10/20)
let cm_pm_deg = 180 + phc

echo "pm_deg = $&pm_deg"
echo "cm_pm_deg = $&cm_pm_deg"
echo "ugf_mhz = $&ugf_mhz"
echo "gbw_mhz = $&gbw_mhz"
echo "dc_gain_db = $&dc_gain_db"
.endc
.end
