first row after power-up and a second row from the same pixel drains, held cds against the pixel's own

.include $ROOT/benches/pixel.spice

.param tc=100n trow=12.3u tramp=1u
.param r0=2.0505u r1={r0+trow}
.param vgate={vpix+0.8}
.param vrd=1.92 vpd0=1.80
.param vpd1={vpd0-change/0.72}

* supplies and references, ramped from a discharged circuit
vdd vdd 0 pwl(0 0 {tramp} {vdd})
vpixs vpix 0 pwl(0 0 {tramp} {vpix})
vcm_src vcm_s 0 pwl(0 0 {tramp} 0.55)
rcm vcm_s vcm 100
ccm vcm 0 100p
vth_src vth_s 0 pwl(0 0 {tramp} 0.63)
rth vth_s vth 100
cth vth 0 100p
vbcol vbcol 0 1.1

* clock once the supply is up, reset released, two row strobes
vclk clks 0 pulse(0 {vdd} {tramp+50n} 1n 1n 49n {tc})
rclk clks clk 200
vrstn rst_n 0 pwl(0 0 1.5u 0 1.501u {vdd})
vrow row 0 pulse(0 {vdd} {r0-50n} 1n 1n 89n {trow} 2)

* pixel controls, boosted as from a row driver
vrstpx rst_px 0 pulse(0 {vgate} {r0-3*tc+5n} 1n 1n {2*tc-11n} {trow} 2)
vpdset pdset 0 pulse(0 {vgate} {r0+5n} 1n 1n {4*tc-11n} {trow} 2)
vtx tx 0 pulse(0 {vgate} {r0+4*tc+5n} 1n 1n {2*tc-11n} {trow} 2)
vvrd vrd 0 {vrd}
vvpd vpd 0 pwl(0 {vpd0} {r1-4*tc} {vpd0} {r1-4*tc+1n} {vpd1})

* sequencer, bridged as in the column
.model sequencer_lib d_cosim simulation="$ROOT/build/cosim/sequencer_cosim.so"
.model to_logic adc_bridge in_low={0.3*vdd} in_high={0.7*vdd} rise_delay=1n fall_delay=1n
.model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=0.5n t_fall=0.5n
vforce force 0 0
vq q 0 0
abridge_in [clk rst_n row force q rise fall] [dclk drst_n drow dforce dq drise dfall] to_logic
aseq [dfall drise dq dforce drow drst_n dclk]
+ [drepeat dvalid dc9 dc8 dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0
+  drst drun dpd_n dsf dsr dthn dthp daz dden_s dden_r dshs dshr] sequencer_lib
abridge_out [dshr dshs dden_r dden_s daz dthp dthn dsr dsf drepeat]
+ [lshr lshs lden_r lden_s laz lthp lthn lsr lsf repeat] to_analog

* column with the detector
xpix vpix 0 vrd vpd rst_px tx pdset vbcol col pixel
xdshr vdd 0 lshr shr driver
xdshs vdd 0 lshs shs driver
xholds vdd 0 col shr shs hr hs holds
xdenr vdd 0 lden_r den_r det_driver
xdens vdd 0 lden_s den_s det_driver
xdaz vdd 0 laz az det_driver
xdthp vdd 0 lthp thp det_driver
xdthn vdd 0 lthn thn det_driver
xdsr vdd 0 lsr sr det_driver
xdsf vdd 0 lsf sf det_driver
xdet vdd 0 hr hs vcm vth den_r den_s az thp thn sr sf rise fall detector
cw_hr hr 0 10f
cw_hs hs 0 10f

* the same pixel on holds alone
xpix_own vpix 0 vrd vpd rst_px tx pdset vbcol col_own pixel
xdshr_own vdd 0 lshr shr_own driver
xdshs_own vdd 0 lshs shs_own driver
xholds_own vdd 0 col_own shr_own shs_own hr_own hs_own holds
cw_hr_own hr_own 0 10f
cw_hs_own hs_own 0 10f

* int1 samplers on both pairs of holds, open as while the phases are idle
xsi1n vcm 0 hr 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsi1p vcm vdd hr vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsi2n vcm 0 hs 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsi2p vcm vdd hs vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xso1n vcm 0 hr_own 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xso1p vcm vdd hr_own vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xso2n vcm 0 hs_own 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xso2p vcm vdd hs_own vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* the powered-down detector and the open holds float by design; 1 TOhm to ground on every node
.option rshunt=1e12
* ngspice cuts trtol to 1 for any XSPICE device; 7 is its own default
.option xtrtol=7

.control
set num_threads=1
save v(hr) v(hs) v(hr_own) v(hs_own) v(repeat) v(col) v(col_own)
tran 10n 16.46u uic

* holds once shs has opened, cycle 14 of each row
meas tran hr_first find v(hr) at=3.4485u
meas tran hs_first find v(hs) at=3.4485u
meas tran hr_own_first find v(hr_own) at=3.4485u
meas tran hs_own_first find v(hs_own) at=3.4485u
meas tran hr_second find v(hr) at=15.7485u
meas tran hs_second find v(hs) at=15.7485u
meas tran hr_own_second find v(hr_own) at=15.7485u
meas tran hs_own_second find v(hs_own) at=15.7485u
let err_first = (hr_first - hs_first) - (hr_own_first - hs_own_first)
let err_second = (hr_second - hs_second) - (hr_own_second - hs_own_second)
let first_err_mv = 1e3*err_first
let second_err_mv = 1e3*err_second
let cds_err_mv = 1e3*abs(err_first)
if abs(err_second) > abs(err_first)
  let cds_err_mv = 1e3*abs(err_second)
end
let reset_first_mv = 1e3*(hr_first - hr_own_first)
let own_cds_mv = 1e3*(hr_own_first - hs_own_first)
let own_change_mv = 1e3*((hr_own_second - hs_own_second) - (hr_own_first - hs_own_first))
echo "own_cds_mv = $&own_cds_mv"
echo "own_change_mv = $&own_change_mv"
echo "reset_first_mv = $&reset_first_mv"
echo "first_err_mv = $&first_err_mv"
echo "second_err_mv = $&second_err_mv"
echo "cds_err_mv = $&cds_err_mv"

* the second row repeats inside the threshold window and converts beyond it
meas tran repeat_second find v(repeat) at=16.3505u
let repeated = repeat_second gt 0.5
let decision_ok = repeated
if abs(own_change_mv) > 26
  let decision_ok = 1 - repeated
end
echo "decision_ok = $&decision_ok"
.endc
.end
