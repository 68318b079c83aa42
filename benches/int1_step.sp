int1 full-scale step after a wake and reset, loaded by int2
.param vcm=0.55
.options rshunt=1e12

* supplies and references
vdd vdd 0 {vdd}
vsup1 vdd vdd1 0
vsup2 vdd vdd2 0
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

* phases run from 100 ns, clk rising every 100 ns
vsp1 sp1 0 pulse(0 {vdd} 100.75n 1n 1n 47.5n 100n)
vsp1e sp1e 0 pulse(0 {vdd} 100.75n 1n 1n 46n 100n)
vsp2 sp2 0 pulse(0 {vdd} 150.75n 1n 1n 47.5n 100n)
vsp2e sp2e 0 pulse(0 {vdd} 150.75n 1n 1n 46n 100n)
vsp1b sp1b 0 pulse({vdd} 0 100.75n 1n 1n 47.5n 100n)
vsp1eb sp1eb 0 pulse({vdd} 0 100.75n 1n 1n 46n 100n)
vsp2b sp2b 0 pulse({vdd} 0 150.75n 1n 1n 47.5n 100n)
vsp2eb sp2eb 0 pulse({vdd} 0 150.75n 1n 1n 46n 100n)
xdp1 vdd 0 sp1 p1 driver
xdp1e vdd 0 sp1e p1e driver
xdp2 vdd 0 sp2 p2 driver
xdp2e vdd 0 sp2e p2e driver
xdp1b vdd 0 sp1b p1b driver
xdp1eb vdd 0 sp1eb p1eb driver
xdp2b vdd 0 sp2b p2b driver
xdp2eb vdd 0 sp2eb p2eb driver

* wake at 100 ns, reset for nine cycles, q low so the dac adds to the step
vspd spd 0 pwl(0 0 99.5n 0 100.5n {vdd})
xdpd vdd 0 spd pd_n driver
vsrst srst 0 pwl(0 0 99.5n 0 100.5n {vdd} 999.5n {vdd} 1000.5n 0)
xdrst vdd 0 srst rst driver
xdq vdd 0 0 q driver
vsqb sqb 0 {vdd}
xdqb vdd 0 sqb qb driver

* holds at full scale, precharged until 900 ns
vhrs hrs 0 {vcm+0.3}
vhss hss 0 {vcm-0.3}
vsh sh 0 pwl(0 {vdd} 899.5n {vdd} 900.5n 0)
vshb shb 0 pwl(0 0 899.5n 0 900.5n {vdd})
xdsh vdd 0 sh shn driver
xdshb vdd 0 shb shp driver
xhrn hrs shn hr 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xhrp hrs shp hr vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xhsn hss shn hs 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xhsp hss shp hs vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xchr hr 0 cap_cmim w=51.6u l=51.6u
xchs hs 0 cap_cmim w=51.6u l=51.6u

* bias, both integrators, quantizer input pair as the load of int2
xbias vdd 0 pd_n vbn vbp bias
xint1 vdd1 0 hr hs vrefp vrefn vcm vcmi p1 p1e p2 p2e p1b p1eb p2b p2eb q qb rst pd_n vbn vbp o1p o1n int1
xint2 vdd2 0 o1p o1n vrefp vrefn vcm vcmi p1 p1e p2 p2e p1b p1eb p2b p2eb q qb rst pd_n vbn vbp o2p o2n int2
xqp 0 o2p 0 0 sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xqn 0 o2n 0 0 sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
cw1 o1p 0 5f
cw2 o1n 0 5f
cw3 o2p 0 5f
cw4 o2n 0 5f

.control
save v(o1p) v(o1n) v(p2) v(p2e) i(vsup1) i(vsup2)
* start from zero, because the powered-down integrators give no operating point at ff and -40 C
tran 0.05n 1100n 0 0.05n uic

* window from phi2 rising to just before p2e falls
let half = v(p2)[0] + 0.5*(vecmax(v(p2)) - v(p2)[0])
set half = "$&half"
meas tran t0 when v(p2)=$half rise=1 td=1040n
meas tran te when v(p2e)=$half fall=1 td=1060n
let tf = te - 0.5n
meas tran v0p find v(o1p) at=t0
meas tran v0n find v(o1n) at=t0
meas tran vfp find v(o1p) at=tf
meas tran vfn find v(o1n) at=tf
let final = vfp - vfn
let step_v = final - (v0p - v0n)
let tol = 1e-3*abs(step_v)

* last sample outside 0.1 % of the step
let outside = (abs(v(o1p) - v(o1n) - final) gt tol) * (time ge t0) * (time le tf)
let settle_ns = (vecmax(outside*time) - t0)*1e9
let vocm_v = (vfp + vfn)/2

meas tran i1 avg i(vsup1) from=1000n to=1100n
meas tran i2 avg i(vsup2) from=1000n to=1100n
let iint1_ua = i1*1e6
let iint2_ua = i2*1e6

echo "settle_ns = $&settle_ns"
echo "step_v = $&step_v"
echo "vocm_v = $&vocm_v"
echo "iint1_ua = $&iint1_ua"
echo "iint2_ua = $&iint2_ua"
.endc
.end
