.subckt quantizer vdd vss inp inn strobe q qb

* strongarm latch
xm0 tail strobe vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=0.76p ad=0.88p ps=5.52u pd=4.76u
xm1 xp inp tail vss sg13_lv_nmos w=4u l=0.3u ng=2 as=0.76p ad=0.88p ps=5.52u pd=4.76u  $ 1.2 um2 keeps the pair near 5 mV sigma
xm2 xn inn tail vss sg13_lv_nmos w=4u l=0.3u ng=2 as=0.76p ad=0.88p ps=5.52u pd=4.76u
xm3 outm outp xp vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm4 outp outm xn vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm5 outm outp vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm6 outp outm vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* reset while strobe is low
xr1 outm strobe vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xr2 outp strobe vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xr3 xp strobe vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ clears the inner nodes, so no decision is remembered
xr4 xn strobe vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* equal loads on both latch outputs, whatever the stored decision
xi1 setq outm vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xi2 setq outm vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xi3 resetq outp vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xi4 resetq outp vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* nor sr latch
xa1 na resetq vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xa2 qi qib na vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xa3 qi resetq vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xa4 qi qib vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xb1 nb setq vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xb2 qib qi nb vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xb3 qib setq vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xb4 qib qi vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* output buffers
xo1 q qib vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ DAC switch gates of both integrators
xo2 q qib vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xo3 qb qi vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xo4 qb qi vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

cw1 tail vss 2f  $ wire estimate
cw2 xp vss 1f  $ wire estimate
cw3 xn vss 1f  $ wire estimate
cw4 outm vss 2f  $ wire estimate
cw5 outp vss 2f  $ wire estimate
cw6 qi vss 1f  $ wire estimate
cw8 setq vss 1f  $ wire estimate
cw9 resetq vss 1f  $ wire estimate
cw7 qib vss 1f  $ wire estimate
.ends quantizer
