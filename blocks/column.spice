.subckt column vdd vss col clk rst_n row force vcm vcmi vrefp vrefn vth
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 valid repeat

* sequencer
.model sequencer_lib d_cosim simulation="$ROOT/build/cosim/sequencer_cosim.so"
.model to_logic adc_bridge in_low={0.3*vdd} in_high={0.7*vdd} rise_delay=1n fall_delay=1n
.model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=0.5n t_fall=0.5n
abridge_in [clk rst_n row force q rise fall] [dclk drst_n drow dforce dq drise dfall] to_logic
aseq [dfall drise dq dforce drow drst_n dclk]
+ [drepeat dvalid dc9 dc8 dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0
+  drst drun dpd_n dsf dsr dthn dthp daz dden_s dden_r dshs dshr] sequencer_lib
abridge_out [dshr dshs dden_r dden_s daz dthp dthn dsr dsf dpd_n drun drst]
+ [lshr lshs lden_r lden_s laz lthp lthn lsr lsf lpd_n lrun lrst] to_analog
abridge_code [dc0 dc1 dc2 dc3 dc4 dc5 dc6 dc7 dc8 dc9 dvalid drepeat]
+ [code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 valid repeat] to_analog

* control drivers
* the phase clock comes from the analog clock, so no bridge switches on every cycle, and is gated
* by run ahead of its buffer, so nothing behind the clock input toggles in power-down
xdclk vdd vss clk run clkd clock_gate
xdshr vdd vss lshr shr driver
xdshs vdd vss lshs shs driver
xdenr vdd vss lden_r den_r det_driver
xdens vdd vss lden_s den_s det_driver
xdaz vdd vss laz az det_driver
xdthp vdd vss lthp thp det_driver
xdthn vdd vss lthn thn det_driver
xdsr vdd vss lsr sr det_driver
xdsf vdd vss lsf sf det_driver
xdpd vdd vss lpd_n pd_n driver
xdrun vdd vss lrun run driver
xdrst vdd vss lrst rst driver

* analog path
xbias vdd vss pd_n vbn vbp bias
xholds vdd vss col shr shs hr hs holds
xphases vdd vss clkd run p1 p1e p2 p2e p1b p1eb p2b p2eb strobe phases
xint1 vdd vss hr hs vrefp vrefn vcm vcmi p1 p1e p2 p2e p1b p1eb p2b p2eb q qb rst pd_n vbn vbp o1p o1n int1
xint2 vdd vss o1p o1n vrefp vrefn vcm vcmi p1 p1e p2 p2e p1b p1eb p2b p2eb q qb rst pd_n vbn vbp o2p o2n int2
xquant vdd vss o2p o2n strobe q qb quantizer
xdet vdd vss hr hs vcm vth den_r den_s az thp thn sr sf rise fall detector

* wire estimates between blocks
cw_hr hr vss 10f
cw_hs hs vss 10f
cw_o1p o1p vss 5f
cw_o1n o1n vss 5f
cw_o2p o2p vss 5f
cw_o2n o2n vss 5f
cw_vbn vbn vss 20f
cw_vbp vbp vss 20f

.ends column
