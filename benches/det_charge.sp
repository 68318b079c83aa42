detector charge per row, event and repeat rows, and the reset hold step at the auto-zero

.param tc=100n trow=12u t0=2u tramp=1u
.param hlo=0.25 hhi=0.85 hs0=0.45 step=0.05

* supplies and references, ramped from a discharged circuit
vdd vdd 0 pwl(0 0 {tramp} {vdd})
vdet vdet 0 pwl(0 0 {tramp} {vdd})
vcm_src vcm_s 0 0.55
rcm vcm_s vcm 100
ccm vcm 0 100p
vth_src vth_s 0 0.63
rth vth_s vth 100
cth vth 0 100p

* rows: A first after power-up, B 50 mV event, C repeat, D and E full-scale rise and fall of hr
vhr_src hr_s 0 pwl(0 {hlo} {t0+3*trow} {hlo} {t0+3*trow+1n} {hhi} {t0+4*trow} {hhi} {t0+4*trow+1n} {hlo})
rhr hr_s hr_c 1k
vhs_src hs_s 0 pwl(0 {hs0} {t0+trow} {hs0} {t0+trow+1n} {hs0-step})
rhs hs_s hs_c 1k

* hold stand-ins, 4 pF each
xchr hr 0 cap_cmim w=51u l=51u
xchs hs 0 cap_cmim w=51u l=51u
xn1 hr_c shr hr 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xp1 hr_c shr_b hr vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xn2 hs_c shs hs 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xp2 hs_c shs_b hs vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
rdc1 hr_c hr 1T
rdc2 hs_c hs 1T
xn3 shr_b shr 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp3 shr_b shr vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn4 shs_b shs 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp4 shs_b shs vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* row sequence, every row; the first after power-up copies hr a cycle early
vshr shr_i 0 pulse(0 {vdd} {t0} 1n 1n {4*tc-1n} {trow} 5)
vshs1 shs_a 0 pulse(0 {vdd} {t0+6*tc} 1n 1n {4*tc-1n} {trow} 5)
venr0 enr_0 0 pulse(0 {vdd} {t0+2*tc} 1n 1n {tc-1n} {trow} 1)
venr1 enr_a enr_0 pulse(0 {vdd} {t0+trow+3*tc} 1n 1n {tc-1n} {trow} 4)
venr2 enr_b enr_a pulse(0 {vdd} {t0+10*tc} 1n 1n {2*tc-1n} {trow} 5)
vens1 ens_a 0 pulse(0 {vdd} {t0+9*tc} 1n 1n {3*tc-1n} {trow} 5)
vthp thp_i 0 pulse(0 {vdd} {t0+10*tc} 1n 1n {tc-1n} {trow} 5)
vsr sr_i 0 pulse(0 {vdd} {t0+10.5*tc} 1n 1n {0.5*tc-1n} {trow} 5)
vthn thn_i 0 pulse(0 {vdd} {t0+11*tc} 1n 1n {tc-1n} {trow} 5)
vsf sf_i 0 pulse(0 {vdd} {t0+11.5*tc} 1n 1n {0.5*tc-1n} {trow} 5)

* converting rows A, B, D and E add the auto-zero half cycle
vshs2 shs_c shs_a pulse(0 {vdd} {t0+10*tc} 1n 1n {2.5*tc-1n} {trow} 2)
vshs3 shs_i shs_c pulse(0 {vdd} {t0+3*trow+10*tc} 1n 1n {2.5*tc-1n} {trow} 2)
venr3 enr_c enr_b pulse(0 {vdd} {t0+12*tc} 1n 1n {0.5*tc-1n} {trow} 2)
venr4 enr_i enr_c pulse(0 {vdd} {t0+3*trow+12*tc} 1n 1n {0.5*tc-1n} {trow} 2)
vens2 ens_b ens_a pulse(0 {vdd} {t0+12*tc} 1n 1n {0.5*tc-1n} {trow} 2)
vens3 ens_i ens_b pulse(0 {vdd} {t0+3*trow+12*tc} 1n 1n {0.5*tc-1n} {trow} 2)
vaz1 az_a 0 pulse(0 {vdd} {t0+12*tc} 1n 1n {0.5*tc-1n} {trow} 2)
vaz2 az_i az_a pulse(0 {vdd} {t0+3*trow+12*tc} 1n 1n {0.5*tc-1n} {trow} 2)

* hold drivers
xd1 vdd 0 shr_i shr driver
xd2 vdd 0 shs_i shs driver

* detector drivers, on the detector's supply since they serve nothing else
vsense vdet vdrv 0
xd3 vdrv 0 enr_i det_en_r det_driver
xd4 vdrv 0 ens_i det_en_s det_driver
xd5 vdrv 0 az_i az det_driver
xd6 vdrv 0 thp_i thp det_driver
xd7 vdrv 0 thn_i thn det_driver
xd8 vdrv 0 sr_i sr det_driver
xd9 vdrv 0 sf_i sf det_driver

xdut vdet 0 hr hs vcm vth det_en_r det_en_s az thp thn sr sf rise fall detector

* sequencer input stand-ins
xn5 rise_b rise 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp5 rise_b rise vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xn6 fall_b fall 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp6 fall_b fall vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
crise rise 0 5f
cfall fall 0 5f

* a 10 TOhm shunt on every node keeps the floating summing and output nodes from stalling ngspice at power-up edges
.options rshunt=1e13

.control
set num_threads=1
save i(vdet) i(vsense) v(hr) v(hs) v(rise) v(fall)
tran 200n 62u uic

* charge of rows B and C, detector and its drivers
meas tran q_event integ i(vdet) from=14u to=26u
meas tran q_repeat integ i(vdet) from=26u to=38u
meas tran q_drivers integ i(vsense) from=14u to=26u
let qe = -q_event*1e12
let qr = -q_repeat*1e12
let q = qe
if qr > qe
  let q = qr
end
echo "q_event_pc = $&qe"
echo "q_repeat_pc = $&qr"
echo "q_pc = $&q"
let qd = q_drivers*1e12
echo "q_drivers_pc = $&qd"

* flags, sampled where the sequencer samples them; the full-scale rows must be flagged as well
meas tran rise_b find v(rise) at=15.1u
meas tran rise_c find v(rise) at=27.1u
meas tran fall_c find v(fall) at=27.2u
meas tran rise_d find v(rise) at=39.1u
meas tran fall_e find v(fall) at=51.2u
let flag_event = (rise_b gt 0.5) and (rise_d gt 0.5) and (fall_e gt 0.5)
let flag_repeat = (rise_c lt 0.5) and (fall_c lt 0.5)
echo "flag_event = $&flag_event"
echo "flag_repeat = $&flag_repeat"

* reset hold step, from just after the hold opens to just after the auto-zero
meas tran hr_a0 find v(hr) at=2.45u
meas tran hr_a1 find v(hr) at=3.3u
meas tran hr_b0 find v(hr) at=14.45u
meas tran hr_b1 find v(hr) at=15.3u
meas tran hr_d0 find v(hr) at=38.45u
meas tran hr_d1 find v(hr) at=39.3u
meas tran hr_e0 find v(hr) at=50.45u
meas tran hr_e1 find v(hr) at=51.3u
let kick_a = abs(hr_a1 - hr_a0)*1e3
let kick_b = abs(hr_b1 - hr_b0)*1e3
let kick_d = abs(hr_d1 - hr_d0)*1e3
let kick_e = abs(hr_e1 - hr_e0)*1e3
let kick = kick_a
if kick_d > kick
  let kick = kick_d
end
if kick_e > kick
  let kick = kick_e
end
echo "kick_first_mv = $&kick_a"
echo "kick_equal_mv = $&kick_b"
echo "kick_rise_mv = $&kick_d"
echo "kick_fall_mv = $&kick_e"
echo "kick_hr_mv = $&kick"
.endc
.end
