.subckt bias vdd vss pd_n vbn vbp

* power-down inverter
xinv_n pd pd_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xinv_p pd pd_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* beta multiplier
xm1 vbn vbn vss vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ the nmos reference the OTAs mirror
xm2 n2 vbn nr vss sg13_lv_nmos w=8u l=1u ng=4 as=2.72p ad=2.72p ps=18.72u pd=18.72u  $ four times xm1, so the loop gain at low current is 4
xr1 nr vss vss rppd w=1u l=36u b=0  $ 9.4 kOhm sets 10 uA at tt
xm3 n1 vbp vdd vdd sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm4 vbp vbp vdd vdd sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ the pmos reference the OTAs mirror

* branch cuts and clamps
xs1 n1 pd_n vbn vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ under 10 mV drop at ss_cold
xs2 vbp pd_n n2 vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xs3 vbn pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs4 vbp pd_n vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* start-up
xu1 nu pd vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xu2 su vbn nu vdd sg13_lv_pmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ weak pull-up, 0.5 uA at tt once vbn is up
xu3 su vbn vss vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ holds su within a few mV of vss when running
xu4 su pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xu5 vbp su vss vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ kick, pulls vbp down while vbn is low

cw1 n1 vss 2f  $ wire estimate
cw2 n2 vss 2f  $ wire estimate
cw3 nr vss 3f  $ wire estimate
cw4 su vss 1f  $ wire estimate
cw5 pd vss 2f  $ wire estimate
.ends bias
