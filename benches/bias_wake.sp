bias wake from power-down

* supply and power-down control
vdd vdd 0 {vdd}
vsense vdd vddb 0
vpd pd_in 0 pulse(0 {vdd} 3u 1n 1n 20u 40u)
xdrv vdd 0 pd_in pd_n driver
xdut vddb 0 pd_n vbn vbp bias

* thirty OTA mirror branches and their routing
vload vdd vddl 0
xln vddl vbn 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=30 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xlp 0 vbp vddl vddl sg13_lv_pmos w=2u l=1u ng=1 m=30 as=0.68p ad=0.68p ps=4.68u pd=4.68u
cwn vbn 0 0.5p
cwp vbp 0 0.5p

.save v(vdd) v(vbn) v(vbp) v(pd_n) i(vsense)
.tran 1n 7u

.control
set num_threads=1
run

* power-down current before the release
meas tran iq_a avg i(vsense) from=1u to=2.9u
let iq_na = 1e9*iq_a

* last exit from 1 % of the final gate-source voltage, on both lines
meas tran t_release when v(pd_n)=0.5*v(vdd) rise=1
let last = length(time)-1
let vgs_n = v(vbn)[last]
let vsg_p = v(vdd)[last]-v(vbp)[last]
let error_n = abs(v(vbn)-vgs_n)/vgs_n
let error_p = abs(v(vdd)-v(vbp)-vsg_p)/vsg_p
meas tran t_n when error_n=0.01 cross=last
meas tran t_p when error_p=0.01 cross=last
let t_settled = t_n
if t_p > t_n
  let t_settled = t_p
end
let wake_ns = 1e9*(t_settled-t_release)

echo "wake_ns = $&wake_ns"
echo "iq_na = $&iq_na"
.endc
.end
