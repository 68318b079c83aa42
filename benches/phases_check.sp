phase generator timing

* supply, clock and run, run rising and falling just after clk falling edges as the sequencer drives it
vdd vdd 0 {vdd}
vsense vdd vddp 0
vclk clk_in 0 pulse(0 {vdd} 50n 1n 1n 49n 100n)
vrun run_in 0 pwl(0 0 401n 0 402n {vdd} 1201n {vdd} 1202n 0)
xdc vdd 0 clk_in clk driver
xdr vdd 0 run_in run driver
xdut vddp 0 clk run p1 p1e p2 p2e p1b p1eb p2b p2eb strobe phases

* switch gates on every phase, quantizer on the strobe
c1 p1 0 200f
c2 p1e 0 200f
c3 p2 0 200f
c4 p2e 0 200f
c5 p1b 0 200f
c6 p1eb 0 200f
c7 p2b 0 200f
c8 p2eb 0 200f
cst strobe 0 30f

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
