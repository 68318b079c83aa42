.subckt detector vdd vss hr hs vcm vth det_en_r det_en_s az thp thn sr sf rise fall

* enable timing
xm1 enb_r det_en_r vdd vdd sg13_lv_pmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ weak pull-up holds a side on a few ns past the auto-zero opening
xm2 enb_r det_en_r nl8 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xm133 nl8 det_en_r vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xc1 enb_r vss cap_cmim w=2.6u l=2.6u  $ 10 fF sets the power-down delay
xm3 end_r enb_r vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm4 end_r enb_r vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xm5 enb_s det_en_s vdd vdd sg13_lv_pmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ as side r
xm6 enb_s det_en_s nl9 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xm134 nl9 det_en_s vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xc2 enb_s vss cap_cmim w=2.6u l=2.6u
xm7 end_s enb_s vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm8 end_s enb_s vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* reference enable, on while either side is on
xm9 refb end_r nor1 vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm10 nor1 end_s vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm11 refb end_r nl1 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ stacked pulldowns here and below, because each off path leaks 1 nA at ff and 105 C
xm126 nl1 end_r vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xm12 refb end_s nl2 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xm127 nl2 end_s vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xm13 refe refb vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm14 refe refb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* switch complements
xm15 azb az vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm16 azb az nl5 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xm130 nl5 az vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xm17 thpb thp vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm18 thpb thp nl6 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xm131 nl6 thp vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xm19 thnb thn vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm20 thnb thn nl7 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xm132 nl7 thn vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* reference sample enable, side r alone (cycle 3) while hr is still driven
xe1 sdb det_en_r vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xe2 sdb enb_s vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xe3 sdb det_en_r nl14 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xe4 nl14 enb_s vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xe5 sd sdb vdd vdd sg13_lv_pmos w=0.6u l=0.5u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ long, since sd sits low for all but one cycle a row and a short pmos leaks 5 nA at ff and 105 C
xe6 sd sdb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
cw60 sdb vss 1f  $ wire estimate
cw61 sd vss 1f  $ wire estimate

* beta multiplier, on while either side is on
xm21 nb nb vss vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ weak inversion, so the amplifier gm follows the resistor
xm22 pdm nb ns vss sg13_lv_nmos w=8u l=1u ng=2 as=1.36p ad=1.36p ps=10.72u pd=10.72u  $ four times xm21
xr1 ns vss vss rppd w=0.5u l=732u b=0  $ about 370 kOhm, n Ut ln 4 over it gives 0.15 to 0.3 uA
xm24 nb pd vdd vdd sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm25 pd pd vdd vdd sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm26 pd refe vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm27 nb refb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm29 pd refe nl13 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ cuts the wide long pair off, which alone leaks 0.2 uA at ff and 105 C
xm138 nl13 refe pdm vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xm28 pd sn sm vss sg13_lv_nmos w=0.3u l=12u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ pulls pd down after every enable until the loop leaves its zero state
xm119 sm refe nl12 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xm137 nl12 refe vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
cw1 nb vss 3f  $ wire estimate
cw2 pd vss 3f  $ wire estimate
cw11 pdm vss 1f  $ wire estimate
cw12 ns vss 2f  $ wire estimate

* start-up, released once the reference carries current
xm110 sn refe vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm111 snm refe vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xm112 sn nb snm vss sg13_lv_nmos w=8u l=1u ng=2 as=1.36p ad=1.36p ps=10.72u pd=10.72u  $ four times xm21 against a small pmos copy, so it wins only once nb and pd agree
xm113 sn pd vdd vdd sg13_lv_pmos w=0.3u l=4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
cw33 sn vss 1f  $ wire estimate

* amplifier r, pmos common source starved from below
xm30 ar enb_r vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm31 outr xr ar vdd sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ the gain device, near weak inversion; its vsg puts the trip level 0.6 to 1 V up
xm32 outr vcmf br vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ cascode from vcm keeps the source's drain near its reference, so the mirror ratio holds over corners
xm33 br nb er vss sg13_lv_nmos w=7.2u l=1u ng=2 as=1.224p ad=1.224p ps=9.92u pd=9.92u  $ 1.0 uA at tt, 4.3 times the reference; narrower would slow the stage further at ss_cold
xm35 er end_r nl10 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm135 nl10 end_r vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* detector copy of hr, sampled in cycle 3 and floating through the comparison and the auto-zero
xsdn hr sd hdr vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ settles the 1.6 pF copy early in cycle 3, so hr recovers before its own switch opens
xsdp hr sdb hdr vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xc16 hdr vss cap_cmim w=32u l=32u  $ 1.6 pF, so the auto-zero step on hdr stays a twentieth of the summing node's
cw62 hdr vss 3f  $ wire estimate

* differencer r
xc10 hdr xr cap_cmim w=3.65u l=3.65u  $ cin, four units of 20.6 fF
xc11 hdr xr cap_cmim w=3.65u l=3.65u
xc12 hdr xr cap_cmim w=3.65u l=3.65u
xc13 hdr xr cap_cmim w=3.65u l=3.65u
xc14 outr xr cap_cmim w=3.65u l=3.65u  $ cf, one unit
xc15 ctr xr cap_cmim w=3.65u l=3.65u  $ ct, one unit; a vth step of 80 mV trips at 20 mV
xm36 ctr thnb vcmt vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm37 ctr thn vcmt vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm38 ctr thn vth vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm39 ctr thnb vth vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* auto-zero r
xr2 vcm vcmf vss rppd w=0.5u l=20u b=0  $ 10 kOhm and xc4 filter vcm for the cascode gates and the auto-zero middle nodes
xc4 vcmf vss cap_cmim w=5u l=5u
xr3 vcm vcmt vss rppd w=1u l=4u b=0  $ 1 kOhm and xc5 keep the threshold switch kicks local
xc5 vcmt vss cap_cmim w=5u l=5u
xm40 outr az mr vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm41 outr azb mr vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm42 mr az xr vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ off with both ends above 0.5 V
xm44 mr azb xr vdd sg13_lv_pmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ the trip level sits high, so the pmos carries the auto-zero; long to leak little
xm43 mr azb vcmf vss sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ holds the middle node, small so it opens late
cw3 xr vss 3f  $ wire estimate
cw4 outr vss 5f  $ wire estimate
cw13 ar vss 1f  $ wire estimate
cw14 br vss 1f  $ wire estimate
cw15 er vss 1f  $ wire estimate
cw16 mr vss 1f  $ wire estimate
cw17 ctr vss 2f  $ wire estimate

* amplifier s
xm50 as enb_s vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm51 outs xs as vdd sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ as side r
xm52 outs vcmf bs vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm53 bs nb es vss sg13_lv_nmos w=7.2u l=1u ng=2 as=1.224p ad=1.224p ps=9.92u pd=9.92u
xm55 es end_s nl11 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm136 nl11 end_s vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* differencer s
xc20 hs xs cap_cmim w=3.65u l=3.65u
xc21 hs xs cap_cmim w=3.65u l=3.65u
xc22 hs xs cap_cmim w=3.65u l=3.65u
xc23 hs xs cap_cmim w=3.65u l=3.65u
xc24 outs xs cap_cmim w=3.65u l=3.65u
xc25 cts xs cap_cmim w=3.65u l=3.65u
xm56 cts thpb vcmt vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm57 cts thp vcmt vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm58 cts thp vth vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm59 cts thpb vth vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* auto-zero s
xm60 outs az ms vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm61 outs azb ms vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm62 ms az xs vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm64 ms azb xs vdd sg13_lv_pmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm63 ms azb vcmf vss sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
cw5 xs vss 3f  $ wire estimate
cw6 outs vss 5f  $ wire estimate
cw18 as vss 1f  $ wire estimate
cw19 bs vss 1f  $ wire estimate
cw20 es vss 1f  $ wire estimate
cw21 ms vss 1f  $ wire estimate
cw22 cts vss 2f  $ wire estimate

* rise latch
xm70 tr sr tr2 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ stacked tail leaks little between strobes
xm69 tr2 sr vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm71 pr1 outs tr vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ 2 um2 each, kept small because they load the amplifier; the offset reaches the input divided by the stage gain
xm72 pr2 outr tr vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm73 or1 or2 pr1 vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ long latch pairs, their mismatch adds to the input offset
xm74 or2 or1 pr2 vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm75 or1 or2 vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm76 or2 or1 vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm77 or1 sr vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm78 or2 sr vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm79 pr1 sr vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm80 pr2 sr vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
cw7 or1 vss 2f  $ wire estimate
cw8 or2 vss 2f  $ wire estimate
cw23 pr1 vss 1f  $ wire estimate
cw24 pr2 vss 1f  $ wire estimate
cw25 tr vss 1f  $ wire estimate
cw26 tr2 vss 0.5f  $ wire estimate

* rise hold
xm81 rise or1 vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm82 rise riseb vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm83 rise or1 nr1 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xm84 nr1 riseb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xm85 riseb or2 vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm86 riseb rise vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm87 riseb or2 nr2 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xm88 nr2 rise vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* fall latch
xm90 tf sf tf2 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm89 tf2 sf vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm91 pf1 outr tf vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ as the rise latch
xm92 pf2 outs tf vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm93 of1 of2 pf1 vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm94 of2 of1 pf2 vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm95 of1 of2 vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm96 of2 of1 vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm97 of1 sf vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm98 of2 sf vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm99 pf1 sf vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm100 pf2 sf vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
cw9 of1 vss 2f  $ wire estimate
cw10 of2 vss 2f  $ wire estimate
cw27 pf1 vss 1f  $ wire estimate
cw28 pf2 vss 1f  $ wire estimate
cw29 tf vss 1f  $ wire estimate
cw30 tf2 vss 0.5f  $ wire estimate

* fall hold
xm101 fall of1 vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm102 fall fallb vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm103 fall of1 nf1 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xm104 nf1 fallb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xm105 fallb of2 vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm106 fallb fall vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm107 fallb of2 nf2 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xm108 nf2 fall vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* stack nodes
cw40 nl1 vss 0.5f  $ wire estimate
cw41 nl2 vss 0.5f  $ wire estimate
cw42 nl5 vss 0.5f  $ wire estimate
cw43 nl6 vss 0.5f  $ wire estimate
cw44 nl7 vss 0.5f  $ wire estimate
cw45 nl8 vss 0.5f  $ wire estimate
cw46 nl9 vss 0.5f  $ wire estimate
cw47 nl10 vss 0.5f  $ wire estimate
cw48 nl11 vss 0.5f  $ wire estimate
cw49 nl12 vss 0.5f  $ wire estimate
cw50 nl13 vss 0.5f  $ wire estimate
cw51 snm vss 0.5f  $ wire estimate
cw52 sm vss 0.5f  $ wire estimate
cw53 nor1 vss 0.5f  $ wire estimate
cw54 nr1 vss 0.5f  $ wire estimate
cw55 nr2 vss 0.5f  $ wire estimate
cw56 nf1 vss 0.5f  $ wire estimate
cw57 nf2 vss 0.5f  $ wire estimate
cw58 nl14 vss 0.5f  $ wire estimate

.ends detector
