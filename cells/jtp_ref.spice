* jtp_ref: cascoded weak-inversion beta multiplier with start-up and enable

.subckt jtp_ref vdd18 vss en pbias pcas ibias

* enable inverter
xenp enb en vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xenn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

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
* ibias sources 124 uA into the driver's bias diode at tt and 27 C.
xmb sb pbias vdd18 vdd18 sky130_fd_pr__pfet_01v8_lvt w=480 l=1 nf=60 ad=69.6 as=71.92 pd=497.4 ps=513.98
xmbc ibias pcas sb vdd18 sky130_fd_pr__pfet_01v8_lvt w=300 l=1 nf=60 ad=43.5 as=44.95 pd=317.4 ps=327.98

* enable
xdisn nbias enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdisc ncas enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdisp pbias en vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdispc pcas en vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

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
