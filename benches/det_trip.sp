detector trip points after 15 repeat rows, binary searches on either hold in one transient

.param tc=100n trow=12u ttrial=1.5u t0=1u
.param t1={t0+17*trow}
.param hr0=0.50 hs0=0.35
.param d0=20m s0=8m rate={1p*s0/(2*tc)} rounds=6 trials={4*rounds}

* supplies and references
vdd vdd 0 {vdd}
vdet vdet 0 {vdd}
vcm_src vcm_s 0 0.55
rcm vcm_s vcm 100
ccm vcm 0 100p
vth_src vth_s 0 0.63
rth vth_s vth 100
cth vth 0 100p

* search registers, one for each hold and direction; each trial row moves its register by s0/2^k,
* down after a flag and up after none
vg1 gate1 0 pulse(0 1 {t1+12.5*tc} 10n 10n {2*tc-10n} {4*ttrial} {rounds})
vg2 gate2 0 pulse(0 1 {t1+ttrial+12.5*tc} 10n 10n {2*tc-10n} {4*ttrial} {rounds})
vg3 gate3 0 pulse(0 1 {t1+2*ttrial+12.5*tc} 10n 10n {2*tc-10n} {4*ttrial} {rounds})
vg4 gate4 0 pulse(0 1 {t1+3*ttrial+12.5*tc} 10n 10n {2*tc-10n} {4*ttrial} {rounds})
bsr 0 dsr i = v(gate1)*(v(rise) > 0.5 ? -1 : 1)*rate*pow(0.5, floor((time - t1)/(4*ttrial)))
bsf 0 dsf i = v(gate2)*(v(fall) > 0.5 ? -1 : 1)*rate*pow(0.5, floor((time - t1 - ttrial)/(4*ttrial)))
brr 0 drr i = v(gate3)*(v(rise) > 0.5 ? -1 : 1)*rate*pow(0.5, floor((time - t1 - 2*ttrial)/(4*ttrial)))
brf 0 drf i = v(gate4)*(v(fall) > 0.5 ? -1 : 1)*rate*pow(0.5, floor((time - t1 - 3*ttrial)/(4*ttrial)))
cdsr dsr 0 1p
cdsf dsf 0 1p
cdrr drr 0 1p
cdrf drf 0 1p
rdsr dsr 0 1e15
rdsf dsf 0 1e15
rdrr drr 0 1e15
rdrf drf 0 1e15

* trial selectors: rise on hs, fall on hs, rise on hr, fall on hr
vsel1 sel1 0 pulse(0 1 {t1} 1n 1n {ttrial-1n} {4*ttrial} {rounds})
vsel2 sel2 0 pulse(0 1 {t1+ttrial} 1n 1n {ttrial-1n} {4*ttrial} {rounds})
vsel3 sel3 0 pulse(0 1 {t1+2*ttrial} 1n 1n {ttrial-1n} {4*ttrial} {rounds})
vsel4 sel4 0 pulse(0 1 {t1+3*ttrial} 1n 1n {ttrial-1n} {4*ttrial} {rounds})

* pixel levels through 1 kOhm
bhr hr_s 0 v = hr0 + v(sel3)*(d0 + v(drr)) - v(sel4)*(d0 + v(drf))
bhs hs_s 0 v = hs0 - v(sel1)*(d0 + v(dsr)) + v(sel2)*(d0 + v(dsf))
rhr hr_s hr_c 1k
rhs hs_s hs_c 1k

* hold stand-ins, 4 pF each; both levels stay low enough for an nmos switch
xchr hr 0 cap_cmim w=51u l=51u
xchs hs 0 cap_cmim w=51u l=51u
xn1 hr_c shr hr 0 sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xn2 hs_c shs hs 0 sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* start in the auto-zero, so the operating point is defined
vshr0 shr_0 0 pulse({vdd} 0 {t0-200n} 1n 1n 1 2)
vshs0 shs_0 0 pulse({vdd} 0 {t0-200n} 1n 1n 1 2)
venr0 enr_0 0 pulse({vdd} 0 {t0-200n} 1n 1n 1 2)
vens0 ens_0 0 pulse({vdd} 0 {t0-200n} 1n 1n 1 2)
vaz0 az_0 0 pulse({vdd} 0 {t0-300n} 1n 1n 1 2)

* two converting rows, the first of which copies hr in cycle 2 as after reset, then 15 repeat rows
vshr1 shr_1 shr_0 pulse(0 {vdd} {t0} 1n 1n {4*tc-1n} {trow} 17)
vshs1 shs_1 shs_0 pulse(0 {vdd} {t0+6*tc} 1n 1n {4*tc-1n} {trow} 17)
vshs2 shs_2 shs_1 pulse(0 {vdd} {t0+10*tc} 1n 1n {2.5*tc-1n} {trow} 2)
venr6 enr_6 enr_0 pulse(0 {vdd} {t0+2*tc} 1n 1n {tc-1n} {trow} 1)
venr1 enr_1 enr_6 pulse(0 {vdd} {t0+trow+3*tc} 1n 1n {tc-1n} {trow} 16)
venr2 enr_2 enr_1 pulse(0 {vdd} {t0+10*tc} 1n 1n {2*tc-1n} {trow} 17)
venr3 enr_3 enr_2 pulse(0 {vdd} {t0+12*tc} 1n 1n {0.5*tc-1n} {trow} 2)
vens1 ens_1 ens_0 pulse(0 {vdd} {t0+9*tc} 1n 1n {3*tc-1n} {trow} 17)
vens2 ens_2 ens_1 pulse(0 {vdd} {t0+12*tc} 1n 1n {0.5*tc-1n} {trow} 2)
vaz1 az_i az_0 pulse(0 {vdd} {t0+12*tc} 1n 1n {0.5*tc-1n} {trow} 2)
vthp1 thp_1 0 pulse(0 {vdd} {t0+10*tc} 1n 1n {tc-1n} {trow} 17)
vsr1 sr_1 0 pulse(0 {vdd} {t0+10.5*tc} 1n 1n {0.5*tc-1n} {trow} 17)
vthn1 thn_1 0 pulse(0 {vdd} {t0+11*tc} 1n 1n {tc-1n} {trow} 17)
vsf1 sf_1 0 pulse(0 {vdd} {t0+11.5*tc} 1n 1n {0.5*tc-1n} {trow} 17)

* trial rows, repeat rows shortened to 15 cycles
vshr2 shr_i shr_1 pulse(0 {vdd} {t1} 1n 1n {4*tc-1n} {ttrial} {trials})
vshs3 shs_i shs_2 pulse(0 {vdd} {t1+6*tc} 1n 1n {4*tc-1n} {ttrial} {trials})
venr4 enr_4 enr_3 pulse(0 {vdd} {t1+3*tc} 1n 1n {tc-1n} {ttrial} {trials})
venr5 enr_i enr_4 pulse(0 {vdd} {t1+10*tc} 1n 1n {2*tc-1n} {ttrial} {trials})
vens3 ens_i ens_2 pulse(0 {vdd} {t1+9*tc} 1n 1n {3*tc-1n} {ttrial} {trials})
vthp2 thp_i thp_1 pulse(0 {vdd} {t1+10*tc} 1n 1n {tc-1n} {ttrial} {trials})
vsr2 sr_i sr_1 pulse(0 {vdd} {t1+10.5*tc} 1n 1n {0.5*tc-1n} {ttrial} {trials})
vthn2 thn_i thn_1 pulse(0 {vdd} {t1+11*tc} 1n 1n {tc-1n} {ttrial} {trials})
vsf2 sf_i sf_1 pulse(0 {vdd} {t1+11.5*tc} 1n 1n {0.5*tc-1n} {ttrial} {trials})

* control drivers
xd1 vdd 0 shr_i shr driver
xd2 vdd 0 shs_i shs driver
xd3 vdd 0 enr_i det_en_r det_driver
xd4 vdd 0 ens_i det_en_s det_driver
xd5 vdd 0 az_i az det_driver
xd6 vdd 0 thp_i thp det_driver
xd7 vdd 0 thn_i thn det_driver
xd8 vdd 0 sr_i sr det_driver
xd9 vdd 0 sf_i sf det_driver

xdut vdet 0 hr hs vcm vth det_en_r det_en_s az thp thn sr sf rise fall detector

* sequencer input stand-ins
xn5 rise_b rise 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp5 rise_b rise vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xn6 fall_b fall 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp6 fall_b fall vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
crise rise 0 5f
cfall fall 0 5f

.nodeset v(rise)=0 v(fall)=0 v(xdut.riseb)={vdd} v(xdut.fallb)={vdd} v(xdut.nb)=0.2 v(xdut.pd)={vdd-0.45}

* a 10 TOhm shunt on every node keeps the floating summing and output nodes from stalling ngspice at power-up edges
.options rshunt=1e13

.control
set num_threads=1
save v(dsr) v(dsf) v(drr) v(drf) v(rise) v(fall) v(xdut.outr) v(xdut.outs)
* the step is capped at half the print step: at the print step, ngspice's default cap, a latch strobe
* in the trial rows stopped some mismatch samples on a time step too small
tran 10n 241u 0 5n

* the last update ends 1.45 us into the final row; a search that never turned back ends on a limit
meas tran sr_end find v(dsr) at=240.99u
meas tran sf_end find v(dsf) at=240.99u
meas tran rr_end find v(drr) at=240.99u
meas tran rf_end find v(drf) at=240.99u
let rise_mv = (0.02 + sr_end)*1e3
let fall_mv = (0.02 + sf_end)*1e3
let rise_hr_mv = (0.02 + rr_end)*1e3
let fall_hr_mv = (0.02 + rf_end)*1e3
echo "rise_mv = $&rise_mv"
echo "fall_mv = $&fall_mv"
echo "rise_hr_mv = $&rise_hr_mv"
echo "fall_hr_mv = $&fall_hr_mv"
let reach = 0.008*(2 - 0.5^5) - 0.0002
let search_ok = (abs(sr_end) lt reach) and (abs(sf_end) lt reach) and (abs(rr_end) lt reach) and (abs(rf_end) lt reach)
echo "search_ok = $&search_ok"

* no flag on the repeat rows, and the held difference drift over the 15 repeat rows at the rise strobe
meas tran rise_rep max v(rise) from=26.1u to=204u
meas tran fall_rep max v(fall) from=26.1u to=204u
let repeat_ok = (rise_rep lt 0.5) and (fall_rep lt 0.5)
echo "repeat_ok = $&repeat_ok"
let held = v(xdut.outs) - v(xdut.outr)
meas tran d_first find held at=26.049u
meas tran d_last find held at=194.049u
let drift_mv = (d_last - d_first)*1e3/4
echo "drift_mv = $&drift_mv"
.endc
.end
