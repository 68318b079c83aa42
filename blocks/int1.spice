.subckt int1 vdd vss hr hs vrefp vrefn vcm vcmi p1 p1e p2 p2e p1b p1eb p2b p2eb q qb rst pd_n vbn vbp outp outn

* local bias
xmbn vbpl vbn vss vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ 10 uA copy of the bias reference
xmbd vbpl vbpl vdd vdd sg13_lv_pmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u  $ wide diode at low overdrive, so the tail and output sources keep headroom at 1.08 V
xmcs vcasc vbp vdd vdd sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ about 5 uA from the reference
xmcd vcasc vcasc vss vss sg13_lv_nmos w=0.8u l=1u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u  $ narrow diode puts the cascode sources one overdrive above ground

* first stage
xmt tail vbpl vdd vdd sg13_lv_pmos w=18u l=0.5u ng=3 as=4.08p ad=4.08p ps=25.36u pd=25.36u  $ 30 uA tail, fingers of 6 um at most because the models give one wide finger about 20 % less current
xm1 d1 vgp tail tail sg13_lv_pmos w=14u l=0.8u ng=3 as=3.1733p ad=3.1733p ps=20.0267u pd=20.0267u  $ pmos pair for the 0.30 V input common mode, moderate inversion
xm2 d2 vgn tail tail sg13_lv_pmos w=14u l=0.8u ng=3 as=3.1733p ad=3.1733p ps=20.0267u pd=20.0267u
xmc1 d1 vcasc s1 vss sg13_lv_nmos w=12u l=1u ng=2 as=4.08p ad=2.04p ps=25.36u pd=12.68u  $ cascode lifts the first-stage gain past the low nmos early voltage
xmc2 d2 vcasc s2 vss sg13_lv_nmos w=12u l=1u ng=2 as=4.08p ad=2.04p ps=25.36u pd=12.68u
xml1 s1 cm1 vss vss sg13_lv_nmos w=4.5u l=0.5u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u  $ gates track d1 and d2, so the second stage mirrors the load
xml2 s2 cm1 vss vss sg13_lv_nmos w=4.5u l=0.5u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u

* second stage
xm5 outn d1 vss vss sg13_lv_nmos w=6.6u l=0.5u ng=2 as=2.244p ad=1.122p ps=14.56u pd=7.28u  $ 30 uA, gm sets the second pole
xm6 outp d2 vss vss sg13_lv_nmos w=6.6u l=0.5u ng=2 as=2.244p ad=1.122p ps=14.56u pd=7.28u
xm7 outn cmc2 vdd vdd sg13_lv_pmos w=18u l=0.5u ng=3 as=4.08p ad=4.08p ps=25.36u pd=25.36u  $ density of the local diode, so cmc2 settles near vbpl
xm8 outp cmc2 vdd vdd sg13_lv_pmos w=18u l=0.5u ng=3 as=4.08p ad=4.08p ps=25.36u pd=25.36u
xrz1 d1 z1 vss rppd w=0.5u l=9u b=0  $ nulling resistor, a little above 1/gm of the second stage
xrz2 d2 z2 vss rppd w=0.5u l=9u b=0
xcc1 z1 outn cap_cmim w=10.75u l=10.75u  $ 175 fF miller capacitor
xcc2 z2 outp cap_cmim w=10.75u l=10.75u

* first-stage common mode
* cr1 is emptied in phi2 and put across d and cm1 in phi1, so cm1 follows the mean of d1 and d2
xcm1c1 d1 cm1 cap_cmim w=2.5u l=2.5u  $ 10 fF
xcm1c2 d2 cm1 cap_cmim w=2.5u l=2.5u
xcm1r1 r1a r1b cap_cmim w=2.5u l=2.5u
xcm1r2 r2a r2b cap_cmim w=2.5u l=2.5u
xs1an r1a p1 d1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xs1ap r1a p1b d1 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs1bn r1b p1 cm1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xs1bp r1b p1b cm1 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs1cn r1a p2 r1b vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xs1cp r1a p2b r1b vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs2an r2a p1 d2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xs2ap r2a p1b d2 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs2bn r2b p1 cm1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xs2bp r2b p1b cm1 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs2cn r2a p2 r2b vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xs2cp r2a p2b r2b vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* output common mode
xcm2c1 outp cmc2 cap_cmim w=3.6u l=3.6u  $ 20 fF each side
xcm2c2 outn cmc2 cap_cmim w=3.6u l=3.6u
xcm2r1 r3a r3b cap_cmim w=3.6u l=3.6u
xcm2r2 r4a r4b cap_cmim w=3.6u l=3.6u
xs3an r3a p1 outp vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xs3ap r3a p1b outp vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs3bn r3b p1 cmc2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xs3bp r3b p1b cmc2 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs3cn r3a p2 vcm vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xs3cp r3a p2b vcm vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs3dn r3b p2 vbpl vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xs3dp r3b p2b vbpl vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs4an r4a p1 outn vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xs4ap r4a p1b outn vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs4bn r4b p1 cmc2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xs4bp r4b p1b cmc2 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs4cn r4a p2 vcm vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xs4cp r4a p2b vcm vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs4dn r4b p2 vbpl vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xs4dp r4b p2b vbpl vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* integrating capacitors
xci1 vgp outp cap_cmim w=13.29u l=13.29u  $ 267 fF
xci2 vgn outn cap_cmim w=13.29u l=13.29u

* sampling and dac capacitors
xcs1 tp bsp cap_cmim w=5.11u l=5.11u  $ 40 fF
xcs2 tn bsn cap_cmim w=5.11u l=5.11u
xcd1 tp bdp cap_cmim w=5.11u l=5.11u  $ 40 fF
xcd2 tn bdn cap_cmim w=5.11u l=5.11u
xst1 tp p1e vcmi vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ opens first in phi1
xst2 tn p1e vcmi vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsv1 tp p2e vgp vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ in the loop, low resistance keeps its pole far out
xsv2 tn p2e vgn vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* input samplers, closed in phi1 while rst is low
* plain transmission gates, because a bootstrap takes its boost charge from the floating holds
xgckpa gckm p1b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xgckpb ck rst gckm vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xgckna ck p1b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xgcknb ck rst vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xgckbn ckb ck vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xgckbp ckb ck vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsi1n bsp ck hr vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ small, because every fF on the bottom plate adds to the hold droop, and still 5 ns with cs1 at mid-rail at ss_cold
xsi1p bsp ckb hr vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsi2n bsn ck hs vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsi2p bsn ckb hs vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* bottom plates joined in phi2
xsjn bsp p2 bsn vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ ends near vcm, where the gate is weakest, and small for the hold droop
xsjp bsp p2b bsn vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* dac
xsm1n bdp p1 vcm vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsm1p bdp p1b vcm vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xsm2n bdn p1 vcm vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsm2p bdn p1b vcm vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xsr1 bdp gpp vrefp vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsr2 bdp gnp vrefn vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsr3 bdn gpn vrefp vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsr4 bdn gnn vrefn vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* q high sends the vgp side to vrefp, so a high q lowers outp - outn
* the dac rests during rst, since its uneven kicks through the reset switches add up to an offset
xgp2rpa gp2rm p2b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xgp2rpb p2r rst gp2rm vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xgp2rna p2r p2b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xgp2rnb p2r rst vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xgp2rbn p2rb p2r vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xgp2rbp p2rb p2r vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xgpppa gpp q vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xgpppb gpp p2r vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xgppna gpp q gppm vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xgppnb gppm p2r vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xgnppa gnpm q vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xgnppb gnp p2rb gnpm vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xgnpna gnp q vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xgnpnb gnp p2rb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xgpnpa gpn qb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xgpnpb gpn p2r vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xgpnna gpn qb gpnm vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xgpnnb gpnm p2r vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xgnnpa gnnm qb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xgnnpb gnn p2rb gnnm vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xgnnna gnn qb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xgnnnb gnn p2rb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* reset
xgrstn rstb rst vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xgrstp rstb rst vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsz1 vgp rst vcmi vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsz2 vgn rst vcmi vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsz3n d1 rst d2 vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ kills the first-stage gain, wide for the weak mid-rail gate at ss_cold
xsz3p d1 rstb d2 vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8.68u
xsz4n outp rst outn vss sg13_lv_nmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u  $ outputs shorted rather than tied to vcm, so the common-mode loops settle on their own
xsz4p outp rstb outn vdd sg13_lv_pmos w=12u l=0.13u ng=2 as=4.08p ad=2.04p ps=25.36u pd=12.68u
xsz5n bsp rst vcm vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ the open samplers would leave the bottom plates floating
xsz5p bsp rstb vcm vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsz6n bsn rst vcm vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsz6p bsn rstb vcm vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* power-down
xgpdn pdb pd_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xgpdp pdb pd_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsp1 vbpl pd_n vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsp2 cmc2 pd_n vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsp3 d1 pdb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsp4 d2 pdb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsp5 cm1 pdb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ leaves the first-stage common-mode capacitors empty for the next wake

.ends int1
