int1 alone, full-scale step after a wake and reset, with bench bias, load and phase sources
.param vcm=0.55
.param rline=500
.options rshunt=1e12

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

* bench bias
* this stands in for the bias block, so the figure is int1's alone
* ibias is the bias block's own reference current at the corner, and the diodes copy its xm1 and xm4
ibn vdd vbn pwl(0 0 99.5n 0 100.5n {ibias})
ibp vbp 0 pwl(0 0 99.5n 0 100.5n {ibias})
xbn vbn vbn 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xbp vbp vbp vdd vdd sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* phases run from 100 ns, clk rising every 100 ns
* each line has the output resistance of a phase driver at tt
vsp1 sp1 0 pulse(0 {vdd} 100.75n 1n 1n 47.5n 100n)
vsp1e sp1e 0 pulse(0 {vdd} 100.75n 1n 1n 46n 100n)
vsp2 sp2 0 pulse(0 {vdd} 150.75n 1n 1n 47.5n 100n)
vsp2e sp2e 0 pulse(0 {vdd} 150.75n 1n 1n 46n 100n)
vsp1b sp1b 0 pulse({vdd} 0 100.75n 1n 1n 47.5n 100n)
vsp1eb sp1eb 0 pulse({vdd} 0 100.75n 1n 1n 46n 100n)
vsp2b sp2b 0 pulse({vdd} 0 150.75n 1n 1n 47.5n 100n)
vsp2eb sp2eb 0 pulse({vdd} 0 150.75n 1n 1n 46n 100n)
rp1 sp1 p1 {rline}
rp1e sp1e p1e {rline}
rp2 sp2 p2 {rline}
rp2e sp2e p2e {rline}
rp1b sp1b p1b {rline}
rp1eb sp1eb p1eb {rline}
rp2b sp2b p2b {rline}
rp2eb sp2eb p2eb {rline}

* wake at 100 ns, reset for nine cycles, q low so the dac adds to the step
vspd spd 0 pwl(0 0 99.5n 0 100.5n {vdd})
rpd spd pd_n {rline}
vsrst srst 0 pwl(0 0 99.5n 0 100.5n {vdd} 999.5n {vdd} 1000.5n 0)
rrst srst rst {rline}
vsq sq 0 0
rq sq q {rline}
vsqb sqb 0 {vdd}
rqb sqb qb {rline}

* holds at full scale, precharged until 900 ns
vhrs hrs 0 {vcm+0.3}
vhss hss 0 {vcm-0.3}
vsh sh 0 pwl(0 {vdd} 899.5n {vdd} 900.5n 0)
rsh sh shn {rline}
vshb shb 0 pwl(0 0 899.5n 0 900.5n {vdd})
rshb shb shp {rline}
xhrn hrs shn hr 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xhrp hrs shp hr vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xhsn hss shn hs 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xhsp hss shp hs vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xchr hr 0 cap_cmim w=51.6u l=51.6u
xchs hs 0 cap_cmim w=51.6u l=51.6u

* the integrator
xint1 vdd1 0 hr hs vrefp vrefn vcm vcmi p1 p1e p2 p2e p1b p1eb p2b p2eb q qb rst pd_n vbn vbp o1p o1n int1
cw1 o1p 0 5f
cw2 o1n 0 5f

* load, the input network of int2 at its sizes
* the top plates go to vcmi in both phases, because the next stage holds its virtual ground there
xlipn o1p p1 lbp 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xlipp o1p p1b lbp vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xlinn o1n p1 lbn 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xlinp o1n p1b lbn vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xljn lbp p2 lbn 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xljp lbp p2b lbn vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xlcs1 ltp lbp cap_cmim w=5.72u l=5.72u
xlcs2 ltn lbn cap_cmim w=5.72u l=5.72u
xlst1 ltp p1e vcmi 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xlst2 ltn p1e vcmi 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xlsv1 ltp p2e vcmi 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xlsv2 ltn p2e vcmi 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
cw3 lbp 0 3f
cw4 lbn 0 3f
cw5 ltp 0 3f
cw6 ltn 0 3f

.control
set num_threads=1
save v(o1p) v(o1n) v(p2) v(p2e) v(vbn) v(vbp) i(vsup1)
* start from zero, because the powered-down integrator gives no operating point at ff and -40 C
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
let iint1_ua = i1*1e6
meas tran vbn_v find v(vbn) at=1000n
meas tran vbp_v find v(vbp) at=1000n

echo "settle_ns = $&settle_ns"
echo "step_v = $&step_v"
echo "vocm_v = $&vocm_v"
echo "iint1_ua = $&iint1_ua"
.endc
.end
