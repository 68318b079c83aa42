.subckt driver vdd vss in out
xn1 mid in vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ light first stage on the bridge output
xp1 mid in vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xn2 out mid vss vss sg13_lv_nmos w=2u l=0.13u ng=2 as=0.38p ad=0.44p ps=3.52u pd=2.76u  $ drives a few hundred fF of switch gates in about 1 ns
xp2 out mid vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=0.76p ad=0.88p ps=5.52u pd=4.76u
cw1 mid vss 2f  $ wire estimate
cw2 out vss 10f  $ wire estimate
.ends driver
