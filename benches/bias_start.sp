bias start-up from a supply ramp

.param tramp=1e-6
.param tsettle={tramp+3u}

* supply ramp from zero, pd_n tied high
vdd vdd 0 pwl(0 0 {tramp} {vdd})
vsense vdd vddb 0
xdut vddb 0 vdd vbn vbp bias

* thirty OTA mirror branches and their routing
vload vdd vddl 0
xln vddl vbn 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=30 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xlp 0 vbp vddl vddl sg13_lv_pmos w=2u l=1u ng=1 m=30 as=0.68p ad=0.68p ps=4.68u pd=4.68u
cwn vbn 0 0.5p
cwp vbp 0 0.5p

* uic keeps every node at zero at the start, so a latched-off core would stay off
.save v(vbn) v(vbp) @n.xdut.xm1.nsg13_lv_nmos[ids]
.tran {tramp/1000} {tsettle} 0 {tramp/200} uic
.meas tran vbn_v find v(vbn) at={tsettle}
.meas tran vbp_v find v(vbp) at={tsettle}

.control
set num_threads=1
run
let ids = @n.xdut.xm1.nsg13_lv_nmos[ids]
let iref_ua = 1e6*ids[length(ids)-1]
echo "iref_ua = $&iref_ua"
.endc
.end
