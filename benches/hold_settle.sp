hold settling, leakage and pedestal

.param tstep=1n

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

* column wire estimates
cw_hr hr 0 10f
cw_hs hs 0 10f

* detector copy of hr, closed in the last cycle of every reset window
vsd sd_in 0 pwl(0 0 0.5u 0 0.501u {vdd} 0.6u {vdd} 0.601u 0
+ 1.7u 0 1.701u {vdd} 1.8u {vdd} 1.801u 0
+ 2.9u 0 2.901u {vdd} 3.0u {vdd} 3.001u 0
+ 4.1u 0 4.101u {vdd} 4.2u {vdd} 4.201u 0)
vsdb sdb_in 0 pwl(0 {vdd} 0.5u {vdd} 0.501u 0 0.6u 0 0.601u {vdd}
+ 1.7u {vdd} 1.701u 0 1.8u 0 1.801u {vdd}
+ 2.9u {vdd} 2.901u 0 3.0u 0 3.001u {vdd}
+ 4.1u {vdd} 4.101u 0 4.2u 0 4.201u {vdd})
xdsd vdd 0 sd_in sd driver
xdsdb vdd 0 sdb_in sdb driver
xsdn hr sd hdr 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsdp hr sdb hdr vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xc16 hdr 0 cap_cmim w=32u l=32u
cw62 hdr 0 3f

* detector input capacitors on hs, their summing node taken as vcm
vcm_src vcm_s 0 0.55
rcm vcm_s vcm 100
xc20 hs vcm cap_cmim w=3.65u l=3.65u
xc21 hs vcm cap_cmim w=3.65u l=3.65u
xc22 hs vcm cap_cmim w=3.65u l=3.65u
xc23 hs vcm cap_cmim w=3.65u l=3.65u

* int1 samplers, held open as while the phases are idle, bottom plates on vcm
xsi1n vcm 0 hr 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsi1p vcm vdd hr vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsi2n vcm 0 hs 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsi2p vcm vdd hs vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* the open holds and the copy have no dc path, so the operating point starts them from the first row's levels
.ic v(hr)=0.18 v(hs)=0.57 v(hdr)=0.18

.save v(src) v(hr) v(hs)
.tran {tstep} 25.4u

.control
set num_threads=1
run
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
