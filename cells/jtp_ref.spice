* jtp_ref: cascoded weak-inversion beta multiplier with start-up and enable

.subckt jtp_ref vdd18 vss en low t0 t1 t2 t3 t4 pbias pcas ibias

* enable inverter
xenp enb en vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xenn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* setting inverter
xlowp lowb low vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlown lowb low vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* core pair, K = 8
* 6.2 uA in 80 um at L = 2 is 0.08 uA/um, where the tables give gm/ID near
* 22.5 /V, so the current follows n UT ln(K) / R.
xm1 d1 nbias vss vss sky130_fd_pr__nfet_01v8 w=80 l=2 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
xm2 d2 nbias nres vss sky130_fd_pr__nfet_01v8 w=640 l=2 nf=64 ad=92.8 as=95.7 pd=658.56 ps=679.14
* 11.3 kohm of res_high_po, 70 mV at 6.2 uA, 1.41 um wide for matching
xr1 nres vss vss sky130_fd_pr__res_high_po w=1.41 l=48

* NMOS cascodes
* Both pair drains sit at I R5 (0.21 V) whatever the rail does, so the pair's
* DIBL no longer follows vdd18. 20/1 at 0.3 uA/um has gm/gds near 140.
xm1c nbias ncas d1 vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xm2c pbias ncas d2 vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16

* PMOS mirror, LVT fingers of 8/1 at 2.1 uA
* These are the DAC's unit fingers, so the DAC copies this mirror directly.
* Vdsat is 0.11 V against I R6 of 0.21 V across them. LVT keeps the diode
* near 0.55 V, which leaves room for both cascodes at 1.62 V, ss and -40 C.
* Fingers of 4/2 sat in triode (Vdsat 0.22 V) and let Iq move 5 % over vdd18.
xm3 s3 pbias vdd18 vdd18 sky130_fd_pr__pfet_01v8_lvt w=24 l=1 nf=3 ad=4.64 as=4.64 pd=33.16 ps=33.16
xm4 s4 pbias vdd18 vdd18 sky130_fd_pr__pfet_01v8_lvt w=24 l=1 nf=3 ad=4.64 as=4.64 pd=33.16 ps=33.16

* PMOS cascodes, LVT 5/1 a finger
* At L = 0.5 the LVT cascode's own gain was only about 20.
xm3c nbias pcas s3 vdd18 sky130_fd_pr__pfet_01v8_lvt w=15 l=1 nf=3 ad=2.9 as=2.9 pd=21.16 ps=21.16
xm4c pbias pcas s4 vdd18 sky130_fd_pr__pfet_01v8_lvt w=15 l=1 nf=3 ad=2.9 as=2.9 pd=21.16 ps=21.16

* NMOS cascode bias
* xm5 matches the cascodes' density and source level, so ncas - V_GS leaves
* exactly I R5 across the pair. R5 = 3 R1.
xm7 s7 pbias vdd18 vdd18 sky130_fd_pr__pfet_01v8_lvt w=24 l=1 nf=3 ad=4.64 as=4.64 pd=33.16 ps=33.16
xm7c ncas pcas s7 vdd18 sky130_fd_pr__pfet_01v8_lvt w=15 l=1 nf=3 ad=2.9 as=2.9 pd=21.16 ps=21.16
xm5 ncas ncas n5 vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xr5 n5 vss vss sky130_fd_pr__res_high_po w=1.41 l=144

* PMOS cascode bias
* The same trick from the top rail, R6 = 3 R1 sets the mirror fingers' V_SD.
xr6 vdd18 p6 vss sky130_fd_pr__res_high_po w=1.41 l=144
xm6 pcas pcas p6 vdd18 sky130_fd_pr__pfet_01v8_lvt w=15 l=1 nf=3 ad=2.9 as=2.9 pd=21.16 ps=21.16
xm8c pcas ncas d8 vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xm8 d8 nbias vss vss sky130_fd_pr__nfet_01v8 w=80 l=2 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9

* driver bias, cascoded 8/1 fingers
* ibias sources 124 uA into the driver's bias diode at tt and 27 C. The high
* setting runs 60 fingers on pbias at every code. The low setting mixes PTAT
* fingers on pbias with CTAT fingers on pctat at 26 to 34, which holds ibias
* flat over temperature, and scales both by (4 + code) / 20 with the trim
* code. The code that trims Iq (16 at tt, 21 at ss, 10 at ff) then also takes
* out the corner of the driver's own current, which moved by -15 % at ss_hot
* and +27 % at ff_cold with a fixed 26 + 34 (bias bench at code 16). The
* driver's current follows ibias only as its 0.58th power, because its
* 162 ohm load takes back part of each step through the fingers' output
* conductance, so the scale is steeper than the DAC's (24 + code) / 40: with
* that scale the driver still came 8 % low at ss_hot and 14 % high at ff_cold
* (bias bench at codes 21 and 10). 26 rather than the 25 that flatten ibias
* itself, because the driver's own mirror gains current as it cools.

* fixed fingers, 5 PTAT and 7 CTAT
* 12 fingers keep the low setting's driver at about 1.9 mA at code 0 (bias
* bench, tt).
* xms takes its gate from pselect, which is pbias in the high setting and
* pctat in the low one.
xmb sb pbias vdd18 vdd18 sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=5 ad=6.96 as=6.96 pd=49.74 ps=49.74
xmbc ibias pcas sb vdd18 sky130_fd_pr__pfet_01v8_lvt w=25 l=1 nf=5 ad=4.35 as=4.35 pd=31.74 ps=31.74
xms ss pselect vdd18 vdd18 sky130_fd_pr__pfet_01v8_lvt w=56 l=1 nf=7 ad=9.28 as=9.28 pd=66.32 ps=66.32
xmsc ibias pcas ss vdd18 sky130_fd_pr__pfet_01v8_lvt w=35 l=1 nf=7 ad=5.8 as=5.8 pd=42.32 ps=42.32

* code groups
* 3 fingers a code step, split near 26 to 34 between pbias and pctat: 21 + 27
* for t4, 10 + 14 for t3, 5 + 7 for t2, 3 + 3 for t1 and 1 + 2 for t0. Each
* group outweighs all below it (48, 24, 12, 6 and 3 fingers), so ibias rises
* with every code. The t4 group also runs in the high setting, on pbias and
* pselect, and makes up its 60 fingers.
* A group is switched between its fingers and their cascodes while its gates
* stay on their line, so a change of setting takes little charge from pbias,
* pctat or pcas. With groups of 1.5 fingers a code step, the driver's current
* settled to 1 % after a change of setting in 450 ns at code 0 with idle gates
* pulled to vdd18, and 210 ns at code 31 with the switches below the
* cascodes, where the idle cascode's channel fills from pcas. As built, with
* groups of 3, it settles after the change to the low setting in 334 ns at
* code 0, 114 ns at code 7, 6 ns at code 16, 66 ns at code 27 and 55 ns at
* code 31 (bias bench at tt and 27 C, 10 ns steps), against the 2 us that
* mode_switch allows.
* Switches are regular pfets of 16/0.3 a finger. Their drop of about 1 mV
* leaves the high ibias 0.03 % below that of fingers without switches at tt,
* and idle switches of 8/0.15 a finger leaked 0.16 % into ibias at ff and
* 85 C.
xmp4 dp4 pbias vdd18 vdd18 sky130_fd_pr__pfet_01v8_lvt w=168 l=1 nf=21 ad=25.52 as=25.52 pd=182.38 ps=182.38
xswp4 dp4 on4b sp4 vdd18 sky130_fd_pr__pfet_01v8 w=336 l=0.3 nf=21 ad=51.04 as=51.04 pd=358.38 ps=358.38
xmp4c ibias pcas sp4 vdd18 sky130_fd_pr__pfet_01v8_lvt w=105 l=1 nf=21 ad=15.95 as=15.95 pd=116.38 ps=116.38
xmc4 dc4 pselect vdd18 vdd18 sky130_fd_pr__pfet_01v8_lvt w=216 l=1 nf=27 ad=32.48 as=32.48 pd=232.12 ps=232.12
xswc4 dc4 on4b sc4 vdd18 sky130_fd_pr__pfet_01v8 w=432 l=0.3 nf=27 ad=64.96 as=64.96 pd=456.12 ps=456.12
xmc4c ibias pcas sc4 vdd18 sky130_fd_pr__pfet_01v8_lvt w=135 l=1 nf=27 ad=20.3 as=20.3 pd=148.12 ps=148.12
xmp3 dp3 pbias vdd18 vdd18 sky130_fd_pr__pfet_01v8_lvt w=80 l=1 nf=10 ad=11.6 as=13.92 pd=82.9 ps=99.48
xswp3 dp3 on3b sp3 vdd18 sky130_fd_pr__pfet_01v8 w=160 l=0.3 nf=10 ad=23.2 as=27.84 pd=162.9 ps=195.48
xmp3c ibias pcas sp3 vdd18 sky130_fd_pr__pfet_01v8_lvt w=50 l=1 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
xmc3 dc3 pctat vdd18 vdd18 sky130_fd_pr__pfet_01v8_lvt w=112 l=1 nf=14 ad=16.24 as=18.56 pd=116.06 ps=132.64
xswc3 dc3 on3b sc3 vdd18 sky130_fd_pr__pfet_01v8 w=224 l=0.3 nf=14 ad=32.48 as=37.12 pd=228.06 ps=260.64
xmc3c ibias pcas sc3 vdd18 sky130_fd_pr__pfet_01v8_lvt w=70 l=1 nf=14 ad=10.15 as=11.6 pd=74.06 ps=84.64
xmp2 dp2 pbias vdd18 vdd18 sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=5 ad=6.96 as=6.96 pd=49.74 ps=49.74
xswp2 dp2 on2b sp2 vdd18 sky130_fd_pr__pfet_01v8 w=80 l=0.3 nf=5 ad=13.92 as=13.92 pd=97.74 ps=97.74
xmp2c ibias pcas sp2 vdd18 sky130_fd_pr__pfet_01v8_lvt w=25 l=1 nf=5 ad=4.35 as=4.35 pd=31.74 ps=31.74
xmc2 dc2 pctat vdd18 vdd18 sky130_fd_pr__pfet_01v8_lvt w=56 l=1 nf=7 ad=9.28 as=9.28 pd=66.32 ps=66.32
xswc2 dc2 on2b sc2 vdd18 sky130_fd_pr__pfet_01v8 w=112 l=0.3 nf=7 ad=18.56 as=18.56 pd=130.32 ps=130.32
xmc2c ibias pcas sc2 vdd18 sky130_fd_pr__pfet_01v8_lvt w=35 l=1 nf=7 ad=5.8 as=5.8 pd=42.32 ps=42.32
xmp1 dp1 pbias vdd18 vdd18 sky130_fd_pr__pfet_01v8_lvt w=24 l=1 nf=3 ad=4.64 as=4.64 pd=33.16 ps=33.16
xswp1 dp1 on1b sp1 vdd18 sky130_fd_pr__pfet_01v8 w=48 l=0.3 nf=3 ad=9.28 as=9.28 pd=65.16 ps=65.16
xmp1c ibias pcas sp1 vdd18 sky130_fd_pr__pfet_01v8_lvt w=15 l=1 nf=3 ad=2.9 as=2.9 pd=21.16 ps=21.16
xmc1 dc1 pctat vdd18 vdd18 sky130_fd_pr__pfet_01v8_lvt w=24 l=1 nf=3 ad=4.64 as=4.64 pd=33.16 ps=33.16
xswc1 dc1 on1b sc1 vdd18 sky130_fd_pr__pfet_01v8 w=48 l=0.3 nf=3 ad=9.28 as=9.28 pd=65.16 ps=65.16
xmc1c ibias pcas sc1 vdd18 sky130_fd_pr__pfet_01v8_lvt w=15 l=1 nf=3 ad=2.9 as=2.9 pd=21.16 ps=21.16
xmp0 dp0 pbias vdd18 vdd18 sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xswp0 dp0 on0b sp0 vdd18 sky130_fd_pr__pfet_01v8 w=16 l=0.3 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmp0c ibias pcas sp0 vdd18 sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmc0 dc0 pctat vdd18 vdd18 sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xswc0 dc0 on0b sc0 vdd18 sky130_fd_pr__pfet_01v8 w=32 l=0.3 nf=2 ad=4.64 as=9.28 pd=32.58 ps=65.16
xmc0c ibias pcas sc0 vdd18 sky130_fd_pr__pfet_01v8_lvt w=10 l=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

* gate select
* Only the gates of xms and xmc4 move on a change of setting, by the few mV
* between pbias and pctat, so the fingers stay saturated. LVT, because pbias
* leaves little gate drive at ss, -40 C and 1.62 V.
xselh pselect low pbias vdd18 sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsell pselect lowb pctat vdd18 sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58

* group select
* A group runs while its select is low: t0 to t3 in the low setting with their
* bit set, t4 except in the low setting with t4 = 0. In the high setting no
* select moves with the code, so the trim search's code steps every 250 ns
* leave ibias alone.
xt4bp t4b t4 vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xt4bn t4b t4 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xon4pa on4 low vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xon4pb on4 t4b vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xon4na on4 low n4 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xon4nb n4 t4b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xon4bp on4b on4 vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xon4bn on4b on4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xon3bpa on3b low vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xon3bpb on3b t3 vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xon3bna on3b low n3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xon3bnb n3 t3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xon2bpa on2b low vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xon2bpb on2b t2 vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xon2bna on2b low n2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xon2bnb n2 t2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xon1bpa on1b low vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xon1bpb on1b t1 vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xon1bna on1b low n1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xon1bnb n1 t1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xon0bpa on0b low vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xon0bpb on0b t0 vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xon0bna on0b low n0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xon0bnb n0 t0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* pbias capacitor, 1.5 pF
* Stands in for part of the gates that leave pbias in the low setting. Without
* it, and without the DAC on pbias, the core oscillates at -40 C.
xcb vdd18 pbias sky130_fd_pr__cap_mim_m3_1 w=27 l=27

* CTAT current, V_GS / R2
* xm10 runs one mirror finger at about the density of xm1, so its V_GS follows
* the core's nbias and falls with temperature. The follower xm11 holds it
* across R2.
xm9 s9 pbias vdd18 vdd18 sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm9c dctat pcas s9 vdd18 sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm10 dctat vctat vss vss sky130_fd_pr__nfet_01v8 w=30 l=2 nf=3 ad=5.8 as=5.8 pd=41.16 ps=41.16
* LVT and 40 um wide to keep dctat low enough for xm9c at ss, -40 C and 1.62 V
xm11 pctat dctat vctat vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
* 85 kohm of res_high_po, 1.41 um wide like R1 so that their ratio holds over
* process. It sets 6.2 uA in the three fingers of xm12, so pctat equals pbias
* at tt and 27 C and a change of setting does not step ibias there.
xr2 vctat vss vss sky130_fd_pr__res_high_po w=1.41 l=370
* 1 pF sets the loop's dominant pole at dctat. Without it the loop relaxes
* between the rails.
xcc dctat vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xm12 s12 pctat vdd18 vdd18 sky130_fd_pr__pfet_01v8_lvt w=24 l=1 nf=3 ad=4.64 as=4.64 pd=33.16 ps=33.16
xm12c pctat pcas s12 vdd18 sky130_fd_pr__pfet_01v8_lvt w=15 l=1 nf=3 ad=2.9 as=2.9 pd=21.16 ps=21.16

* enable
xdisn nbias enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdisc ncas enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdisp pbias en vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdispc pcas en vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdisg dctat enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdispt pctat en vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* start-up
* The sense pull-up is long so that the core's own nbias holds start low with
* margin. The injectors act whenever nbias is low, on every enable edge, and
* never rely on stored charge. Both gate lines are pulled down, because the
* cascode bias branches carry no current until pcas falls.
xsup start enb vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsdn start nbias vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xsoff start enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsinj pbias start vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsinjc pcas start vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends jtp_ref
