modulator and bias in power-down
.param vcm=0.55

* switches and tails are off, so most nodes float at dc; a 1 Tohm shunt on each (about 1 pA)
* gives them a level and lets the operating point converge
.option rshunt=1e12

vmod vmod 0 {vdd}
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

* holds at a bright row
vhr hrs 0 0.85
rhr hrs hr 1g
chr hr 0 4p
vhs hss 0 0.25
rhs hss hs 1g
chs hs 0 4p

* the column clock keeps running in power-down, since other columns convert
vclk clk_src 0 pulse(0 {vdd} 50n 1n 1n 49n 100n)
rclk clk_src clk_in 200

* control drivers, run and pd_n low as after a conversion
* they serve only the modulator and bias, so they sit on vmod and their switching is counted
xdclk vmod 0 clk_in run clk clock_gate
xdpd vmod 0 0 pd_n driver
xdrun vmod 0 0 run driver
xdrst vmod 0 0 rst driver

xbias vmod 0 pd_n vbn vbp bias
xphases vmod 0 clk run p1 p1e p2 p2e p1b p1eb p2b p2eb strobe phases
xint1 vmod 0 hr hs vrefp vrefn vcm vcmi p1 p1e p2 p2e p1b p1eb p2b p2eb q qb rst pd_n vbn vbp o1p o1n int1
xint2 vmod 0 o1p o1n vrefp vrefn vcm vcmi p1 p1e p2 p2e p1b p1eb p2b p2eb q qb rst pd_n vbn vbp o2p o2n int2
xquant vmod 0 o2p o2n strobe q qb quantizer

* both latches hold a decision from the last conversion, so the operating point must not pick their balanced state
.ic v(xquant.qi)=0 v(xquant.qib)={vdd} v(xphases.a1n)={vdd} v(xphases.a2n)={vdd}

.control
save i(vmod)
tran 1n 6u
meas tran imod avg i(vmod) from=4u to=6u
let iq = -imod*1e9
echo "iq_na = $&iq"
.endc
.end
