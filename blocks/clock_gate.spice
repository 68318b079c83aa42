.subckt clock_gate vdd vss clk run out

* gate
* run must change only while clk is low, or the gate cuts a pulse short; the sequencer moves it
* on the falling edge
xgn1 clkn clk mid vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xgn2 mid run vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xgp1 clkn clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xgp2 clkn run vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* output
xon out clkn vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ its one load is the phase generator's 1 um gate pair and a short wire
xop out clkn vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

cw1 mid vss 1f  $ wire estimate
cw2 clkn vss 2f  $ wire estimate
cw3 out vss 5f  $ wire estimate
.ends clock_gate
