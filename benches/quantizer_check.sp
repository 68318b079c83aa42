quantizer decisions at 1 mV

* supply and strobe, 100 ns period, high for 30 ns
vdd vdd 0 {vdd}
vsense vdd vddq 0
vstb strobe_in 0 pulse(0 {vdd} 100n 1n 1n 29n 100n)
xds vdd 0 strobe_in strobe driver

* int2 outputs: -0.7 V to clear, then +1, -1, +1, -1 mV, then +0.7 and -0.7 V
vdiff vd 0 pwl(0 -0.7 159n -0.7 160n 1m 259n 1m 260n -1m 359n -1m 360n 1m 459n 1m 460n -1m
+ 559n -1m 560n 0.7 659n 0.7 660n -0.7)
vcm cm 0 0.55
ep sp cm vd 0 0.5
en sn cm vd 0 -0.5
rp sp inp 1k
rn sn inn 1k
cp inp 0 100f
cn inn 0 100f
xdut vddq 0 inp inn strobe q qb quantizer

* DAC switch gates of both integrators
cq q 0 50f
cqb qb 0 50f

.save v(vdd) v(strobe) v(q) v(qb) i(vsense)
.tran 0.1n 800n

.control
set num_threads=1
run
linearize v(vdd) v(strobe) v(q) v(qb) i(vsense)
let step = 1e-10
let half = vecmax(v(vdd))/2

* delay from the strobe pin to q, and the decision, for each 1 mV strobe
let expected = 0*vector(4)
let expected[0] = 1
let expected[2] = 1
let delay = vector(4)
let right = vector(4)
let k = 0
while k < 4
  let first = floor((195e-9 + k*100e-9)/step)
  let last = first + 300
  let low = 301*mean(v(strobe)[first,last] lt half)
  let q_final = v(q)[last+150] gt half
  let qb_final = v(qb)[last+150] gt half
  let settled = 301*mean((v(q)[first,last] gt half) eq q_final)
  let delay[k] = step*(301 - settled - low)
  let right[k] = (q_final eq expected[k]) * (qb_final ne expected[k])
  let k = k + 1
end
let delay_ns = 1e9*vecmax(delay)
let decide_ok = vecmin(right)

* supply charge over the four 1 mV decisions
let q_pc = 1e12*mean(i(vsense)[floor(160e-9/step),floor(560e-9/step)])*400e-9/4

echo "delay_ns = $&delay_ns"
echo "decide_ok = $&decide_ok"
echo "q_pc = $&q_pc"
.endc
.end
