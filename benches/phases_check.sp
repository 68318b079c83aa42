phase generator timing

* supply, clock and run, run rising and falling just after clk falling edges as the sequencer drives it
vdd vdd 0 {vdd}
vsense vdd vddp 0
vclk clk_in 0 pulse(0 {vdd} 50n 1n 1n 49n 100n)
vrun run_in 0 pwl(0 0 401n 0 402n {vdd} 1201n {vdd} 1202n 0)
xdr vdd 0 run_in run driver
xdc vdd 0 clk_in run clk clock_gate
xdut vddp 0 clk run p1 p1e p2 p2e p1b p1eb p2b p2eb strobe phases

* levels the switches see in use (vcm, vcmi, first-stage drains, vbpl), each through 100 Ohm
vcm_src vcm_s 0 0.55
rcm vcm_s vcm 100
vcmi_src vcmi_s 0 0.30
rcmi vcmi_s vcmi 100
vfirst_src vfirst_s 0 0.40
rfirst vfirst_s vfirst 100
vbpl_src vbpl_s 0 0.70
rbpl vbpl_s vbpl 100

* int1 p1
x1s1an vfirst p1 vfirst 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
x1s1bn vfirst p1 vfirst 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
x1s2an vfirst p1 vfirst 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
x1s2bn vfirst p1 vfirst 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
x1s3an vcm p1 vcm 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
x1s4an vcm p1 vcm 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
x1s3bn vbpl p1 vbpl 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
x1s4bn vbpl p1 vbpl 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
x1sm1n vcm p1 vcm 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
x1sm2n vcm p1 vcm 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* int1 p1b
x1s1ap vfirst p1b vfirst vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
x1s1bp vfirst p1b vfirst vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
x1s2ap vfirst p1b vfirst vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
x1s2bp vfirst p1b vfirst vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
x1s3ap vcm p1b vcm vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
x1s4ap vcm p1b vcm vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
x1s3bp vbpl p1b vbpl vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
x1s4bp vbpl p1b vbpl vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
x1sm1p vcm p1b vcm vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
x1sm2p vcm p1b vcm vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
x1gckpa vdd p1b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
x1gckna 0 p1b 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* int1 p1e
x1st1 vcmi p1e vcmi 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
x1st2 vcmi p1e vcmi 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* int1 p2
x1s1cn vfirst p2 vfirst 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
x1s2cn vfirst p2 vfirst 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
x1s3cn vcm p2 vcm 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
x1s4cn vcm p2 vcm 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
x1s3dn vbpl p2 vbpl 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
x1s4dn vbpl p2 vbpl 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
x1sjn vcm p2 vcm 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* int1 p2b
x1s1cp vfirst p2b vfirst vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
x1s2cp vfirst p2b vfirst vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
x1s3cp vcm p2b vcm vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
x1s4cp vcm p2b vcm vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
x1s3dp vbpl p2b vbpl vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
x1s4dp vbpl p2b vbpl vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
x1sjp vcm p2b vcm vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
x1gp2rpa vdd p2b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
x1gp2rna 0 p2b 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* int1 p2e
x1sv1 vcmi p2e vcmi 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
x1sv2 vcmi p2e vcmi 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* int2 p1
x2s1an vfirst p1 vfirst 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
x2s1bn vfirst p1 vfirst 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
x2s2an vfirst p1 vfirst 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
x2s2bn vfirst p1 vfirst 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
x2s3an vcm p1 vcm 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
x2s4an vcm p1 vcm 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
x2s3bn vbpl p1 vbpl 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
x2s4bn vbpl p1 vbpl 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
x2sipn vcm p1 vcm 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
x2sinn vcm p1 vcm 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
x2sm1n vcm p1 vcm 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
x2sm2n vcm p1 vcm 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* int2 p1b
x2s1ap vfirst p1b vfirst vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
x2s1bp vfirst p1b vfirst vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
x2s2ap vfirst p1b vfirst vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
x2s2bp vfirst p1b vfirst vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
x2s3ap vcm p1b vcm vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
x2s4ap vcm p1b vcm vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
x2s3bp vbpl p1b vbpl vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
x2s4bp vbpl p1b vbpl vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
x2sipp vcm p1b vcm vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
x2sinp vcm p1b vcm vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
x2sm1p vcm p1b vcm vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
x2sm2p vcm p1b vcm vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* int2 p1e
x2st1 vcmi p1e vcmi 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
x2st2 vcmi p1e vcmi 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* int2 p2
x2s1cn vfirst p2 vfirst 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
x2s2cn vfirst p2 vfirst 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
x2s3cn vcm p2 vcm 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
x2s4cn vcm p2 vcm 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
x2s3dn vbpl p2 vbpl 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
x2s4dn vbpl p2 vbpl 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
x2sjn vcm p2 vcm 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* int2 p2b
x2s1cp vfirst p2b vfirst vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
x2s2cp vfirst p2b vfirst vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
x2s3cp vcm p2b vcm vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
x2s4cp vcm p2b vcm vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
x2s3dp vbpl p2b vbpl vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
x2s4dp vbpl p2b vbpl vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
x2sjp vcm p2b vcm vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
x2gp2rpa vdd p2b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
x2gp2rna 0 p2b 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* int2 p2e
x2sv1 vcmi p2e vcmi 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
x2sv2 vcmi p2e vcmi 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* quantizer strobe
xqm0 0 strobe 0 0 sg13_lv_nmos w=4u l=0.13u ng=2 as=0.76p ad=0.88p ps=5.52u pd=4.76u
xqr1 vdd strobe vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xqr2 vdd strobe vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xqr3 vdd strobe vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xqr4 vdd strobe vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* p1eb and p2eb reach no gate in either integrator, so they stay unloaded

* the cross-coupled pair has no preferred state at dc, so the operating point is steered to idle
.nodeset v(xdut.a1n)={vdd} v(xdut.a2n)={vdd}

.save v(vdd) v(p1) v(p1e) v(p2) v(p2e) v(p1b) v(p1eb) v(p2b) v(p2eb) v(strobe)
.tran 10p 1400n 0 50p

.control
set num_threads=1
run
linearize v(vdd) v(p1) v(p1e) v(p2) v(p2e) v(p1b) v(p1eb) v(p2b) v(p2eb) v(strobe)
let step = 1e-11
let h = vecmax(v(vdd))/2
let on1 = v(p1) gt h
let on1e = v(p1e) gt h
let on2 = v(p2) gt h
let on2e = v(p2e) gt h

* windows of 30 ns around each clk edge while running
let gap = vector(15)
let early = vector(15)
let skew = vector(15)
let k = 0
while k < 15
  let first = floor((440e-9 + k*50e-9)/step)
  let last = first + 3000
  let both_low = (on1[first,last] eq 0) * (on2[first,last] eq 0)
  let gap[k] = step*3001*mean(both_low)
  let ahead = on1[first,last]*(on1e[first,last] eq 0) + on2[first,last]*(on2e[first,last] eq 0)
  let early[k] = step*3001*mean(ahead)
  let same = ((v(p1)[first,last] gt h) eq (v(p1b)[first,last] gt h)) + ((v(p1e)[first,last] gt h) eq (v(p1eb)[first,last] gt h))
  let same = same + ((v(p2)[first,last] gt h) eq (v(p2b)[first,last] gt h)) + ((v(p2e)[first,last] gt h) eq (v(p2eb)[first,last] gt h))
  let skew[k] = step*3001*mean(same)
  let k = k + 1
end

* width of every phase from the first phi2 after run to the last phi1
let width = vector(16)
let k = 0
while k < 16
  let first = floor((395e-9 + k*50e-9)/step)
  let last = first + 6000
  if k % 2
    let width[k] = step*6001*mean(on1[first,last])
  else
    let width[k] = step*6001*mean(on2[first,last])
  end
  let k = k + 1
end

* strobe width on each running rising edge, and its rise after the fall of phi2, negative while they overlap
let pulse = vector(8)
let lag = vector(8)
let k = 0
while k < 8
  let first = floor((445e-9 + k*100e-9)/step)
  let on_st = v(strobe)[first,first + 5000] gt h
  let pulse[k] = step*5001*mean(on_st)
  let lead_st = on_st[0,1300]
  let p2_on = on2[first,first + 1300]
  let lag[k] = step*1301*(mean((p2_on eq 0)*(lead_st eq 0)) - mean(p2_on*lead_st))
  let k = k + 1
end

* every phase and the strobe low while run is low
let rest = floor(390e-9/step)
let after = floor(1215e-9/step)
let stop = length(on1) - 1
let idle_v = 0
foreach name p1 p1e p2 p2e strobe
  let before_max = vecmax(v($name)[0,rest])
  let after_max = vecmax(v($name)[after,stop])
  if before_max gt idle_v
    let idle_v = before_max
  end
  if after_max gt idle_v
    let idle_v = after_max
  end
end
let idle_ok = idle_v lt 0.1*h

let nonoverlap_ns = 1e9*vecmin(gap)
let nonoverlap_max_ns = 1e9*vecmax(gap)
let early_ns = 1e9*vecmin(early)
let early_max_ns = 1e9*vecmax(early)
let skew_ns = 1e9*vecmax(skew)
let width_ns = 1e9*vecmin(width)
let strobe_ns = 1e9*vecmin(pulse)
let strobe_lag_ns = 1e9*vecmin(lag)
echo "nonoverlap_ns = $&nonoverlap_ns"
echo "nonoverlap_max_ns = $&nonoverlap_max_ns"
echo "early_ns = $&early_ns"
echo "early_max_ns = $&early_max_ns"
echo "skew_ns = $&skew_ns"
echo "width_ns = $&width_ns"
echo "strobe_ns = $&strobe_ns"
echo "strobe_lag_ns = $&strobe_lag_ns"
echo "idle_ok = $&idle_ok"
.endc
.end
