.subckt det_driver vdd vss in out

* input stage
xn1a mid in n1 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ stacked, an off stack leaks a fifth of one device at ff and 105 C
xn1b n1 in vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xp1 mid in vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ long, leaks a tenth of a short one

* output stage
xn2a out mid n2 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ about 1 ns edges into 15 fF at ss_cold
xn2b n2 mid vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xp2 out mid vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

cw1 n1 vss 0.5f  $ wire estimate
cw2 n2 vss 0.5f  $ wire estimate
cw3 mid vss 1f  $ wire estimate
cw4 out vss 4f  $ wire estimate, placed along the detector's edge
.ends det_driver
