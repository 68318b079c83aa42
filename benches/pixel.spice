.subckt pixel vpix vss vrd vpd rst_px tx pdset vbcol col

* photodiode, preset from the light source
xset vpd pdset pd vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
cpd pd vss 100f  $ large against the floating diffusion, so a transfer lands near vpd

* floating diffusion
xrst vrd rst_px fd vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xtx pd tx fd vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
cfd fd vss 2f

* follower, row select and column line
xsf vpix fd sfs vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsel sfs vpix line vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xload line vbcol vss vss sg13_hv_nmos w=8u l=2u ng=2 as=1.52p ad=1.76p ps=11.52u pd=8.76u  $ column current source
cline line vss 2p  $ column line of a few hundred rows
rcol line col 1k

.ends pixel
