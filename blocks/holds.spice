.subckt holds vdd vss col shr shs hr hs

* reset-level sampler
xir_n shrb shr vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xir_p shrb shr vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbr1 nbr shrb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xbr2 ntr gr vdd ntr sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ well on ntr, which rises above vdd
xbr3 gr vdd mr vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ keeps the boosted gate off the pull-down's drain
xbr4 mr shrb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbr5 col gr nbr vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbr6 ntr xr gr ntr sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbr7 xr shr vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ shuts xbr6 as soon as shr falls, before the bottom plate drops
xbr8 xr shr vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xcbr ntr nbr cap_cmim w=8u l=8u  $ 96 fF, about ten times the boosted gate load
xswr col gr hr vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ about 0.5 kOhm with vdd across its gate at every level
xdmr hr shrb hr vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ half-size dummy
xchr hr vss cap_cmim w=52u l=52u  $ 4.06 pF at typical

* signal-level sampler
xis_n shsb shs vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xis_p shsb shs vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbs1 nbs shsb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xbs2 nts gs vdd nts sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xbs3 gs vdd ms vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbs4 ms shsb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbs5 col gs nbs vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbs6 nts xs gs nts sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbs7 xs shs vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xbs8 xs shs vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xcbs nts nbs cap_cmim w=8u l=8u
xsws col gs hs vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdms hs shsb hs vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xchs hs vss cap_cmim w=52u l=52u

cw1 gr vss 2f  $ wire estimate
cw2 gs vss 2f  $ wire estimate
cw3 ntr vss 2f  $ wire estimate
cw4 nts vss 2f  $ wire estimate
cw5 nbr vss 2f  $ wire estimate
cw6 nbs vss 2f  $ wire estimate
cw7 hr vss 10f  $ wire estimate
cw8 hs vss 10f  $ wire estimate
cw9 col vss 20f  $ wire estimate
.ends holds
