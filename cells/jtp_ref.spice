* jtp_ref: cascoded weak-inversion beta multiplier with start-up and enable

.subckt jtp_ref vdd18 vss en low pbias pcas ibias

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

* driver bias, 60 cascoded fingers
* ibias sources 124 uA into the driver's bias diode at tt and 27 C. The 34
* fingers of xms take their gate from pselect, which is pbias in the high
* setting and pctat in the low one, so the low setting mixes 26 PTAT fingers
* with 34 CTAT fingers and no finger is ever idle. 26 rather than the 25 that
* flatten ibias itself, because the driver's own mirror gains current as it
* cools.
xmb sb pbias vdd18 vdd18 sky130_fd_pr__pfet_01v8_lvt w=208 l=1 nf=26 ad=30.16 as=32.48 pd=215.54 ps=232.12
xmbc ibias pcas sb vdd18 sky130_fd_pr__pfet_01v8_lvt w=130 l=1 nf=26 ad=18.85 as=20.3 pd=137.54 ps=148.12
xms ss pselect vdd18 vdd18 sky130_fd_pr__pfet_01v8_lvt w=272 l=1 nf=34 ad=39.44 as=41.76 pd=281.86 ps=298.44
xmsc ibias pcas ss vdd18 sky130_fd_pr__pfet_01v8_lvt w=170 l=1 nf=34 ad=24.65 as=26.1 pd=179.86 ps=190.44

* gate select
* Only the gates of xms move on a change of setting, by the few mV between
* pbias and pctat, so the fingers stay saturated and no cascode node swings.
* Switching fingers off in their drains kicked pcas by 150 mV and the driver's
* current by 8 % (transient of jtp_ref into jtp_drv at tt and 27 C). LVT,
* because pbias leaves little gate drive at ss, -40 C and 1.62 V.
xselh pselect low pbias vdd18 sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsell pselect lowb pctat vdd18 sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58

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
