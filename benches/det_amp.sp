detector gain-of-four side r, loop gain while comparing

* supplies and references
vdd vdd 0 {vdd}
vdet vdet 0 {vdd}
vcm_src vcm_s 0 0.55
rcm vcm_s vcm 100
ccm vcm 0 100p
vth_src vth_s 0 0.63
rth vth_s vth 100
cth vth 0 100p

* holds, floating as after sampling
vhr_src hr_s 0 0.28
vhs_src hs_s 0 0.45
xchr hr 0 cap_cmim w=51u l=51u
xchs hs 0 cap_cmim w=51u l=51u
xn1 hr_s 0 hr 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xp1 hr_s vdd hr vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xn2 hs_s 0 hs 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xp2 hs_s vdd hs vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
rdc1 hr_s hr 1G
rdc2 hs_s hs 1G
rdc3 hr_s xdut.hdr 1G

* comparing state: both sides on, auto-zero open, steps and strobes low
ven en_i 0 {vdd}
voff off_i 0 0
xd1 vdd 0 en_i det_en_r det_driver
xd2 vdd 0 en_i det_en_s det_driver
xd3 vdd 0 off_i az det_driver
xd4 vdd 0 off_i thp det_driver
xd5 vdd 0 off_i thn det_driver
xd6 vdd 0 off_i sr det_driver
xd7 vdd 0 off_i sf det_driver

xdut vdet 0 hr hs vcm vth det_en_r det_en_s az thp thn sr sf rise fall detector
crise rise 0 5f
cfall fall 0 5f

* dc path for the summing node, closed at dc as the auto-zero leaves it and open above 100 kHz
ldc1 xdut.outr xdut.xr 1k
ldc2 xdut.outs xdut.xs 1k
.nodeset v(rise)=0 v(fall)=0 v(xdut.riseb)={vdd} v(xdut.fallb)={vdd}

* probes: current into the summing node, then into the output
ix 0 xdut.xr dc 0 ac 1
io 0 xdut.outr dc 0 ac 0

.control
op
let iamp = @n.xdut.xm33.nsg13_lv_nmos[ids]*1e6
let vout = v(xdut.outr)
let vsum = v(xdut.xr)
echo "iamp_ua = $&iamp"
echo "vout_v = $&vout"
echo "vx_v = $&vsum"

ac dec 40 100k 1g
let gain_amp = v(xdut.outr)/v(xdut.xr)
alter ix acmag=0
alter io acmag=1
ac dec 40 100k 1g
let beta = v(xdut.xr)/v(xdut.outr)

* loop gain: in-circuit gain from x to out times the capacitive feedback factor
let loop = -ac1.gain_amp*beta
let mag = abs(loop)
let ph = 180*cph(loop)/pi
meas ac ugf when mag=1 fall=1
meas ac ph_ugf find ph at=ugf
meas ac t_lf find mag at=1meg
meas ac beta_lf find vr(beta) at=1meg
let pm = 180 + ph_ugf
let ugf_mhz = ugf/1e6
echo "pm_deg = $&pm"
echo "ugf_mhz = $&ugf_mhz"
echo "loop_gain_lf = $&t_lf"
echo "beta = $&beta_lf"
.endc
.end
