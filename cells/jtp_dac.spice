* jtp_dac: 5-bit steered trim DAC, idac = I_u (24 + code)

.subckt jtp_dac vdd18 vss pbias pcas t0 t1 t2 t3 t4 idac

* unit mirror fingers, LVT 8/1
* Two fingers make a unit, I_u = 4.1 uA, copied straight off the reference's
* PMOS gate line at the same V_SD, so there is no sink and second diode to
* see the rail. Code 16 sends 166 uA into the replica at tt and 27 C.
xufixed sfixed pbias vdd18 vdd18 sky130_fd_pr__pfet_01v8_lvt w=384 l=1 nf=48 ad=55.68 as=58 pd=397.92 ps=414.5
xu0 s0 pbias vdd18 vdd18 sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xu1 s1 pbias vdd18 vdd18 sky130_fd_pr__pfet_01v8_lvt w=32 l=1 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
xu2 s2 pbias vdd18 vdd18 sky130_fd_pr__pfet_01v8_lvt w=64 l=1 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9
xu3 s3 pbias vdd18 vdd18 sky130_fd_pr__pfet_01v8_lvt w=128 l=1 nf=16 ad=18.56 as=20.88 pd=132.64 ps=149.22
xu4 s4 pbias vdd18 vdd18 sky130_fd_pr__pfet_01v8_lvt w=256 l=1 nf=32 ad=37.12 as=39.44 pd=265.28 ps=281.86

* cascodes, LVT 5/1 a finger
* They hold the fingers at the reference's V_SD and still leave 0.3 V across
* themselves above a 1.11 V replica at code 31, 1.62 V, ss and -40 C.
xcfixed cfixed pcas sfixed vdd18 sky130_fd_pr__pfet_01v8_lvt w=240 l=1 nf=48 ad=34.8 as=36.25 pd=253.92 ps=264.5
xc0 c0 pcas s0 vdd18 sky130_fd_pr__pfet_01v8_lvt w=10 l=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xc1 c1 pcas s1 vdd18 sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xc2 c2 pcas s2 vdd18 sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xc3 c3 pcas s3 vdd18 sky130_fd_pr__pfet_01v8_lvt w=80 l=1 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22
xc4 c4 pcas s4 vdd18 sky130_fd_pr__pfet_01v8_lvt w=160 l=1 nf=32 ad=23.2 as=24.65 pd=169.28 ps=179.86

* series switch of the fixed units, always on
* It matches the drop of the steering switches below.
xsfixed idac vss cfixed vdd18 sky130_fd_pr__pfet_01v8_lvt w=96 l=0.35 nf=48 ad=13.92 as=14.5 pd=109.92 ps=114.5

* steering switches, below the cascodes
* LVT, because their sources sit near 1.13 V at 1.62 V, ss and -40 C, about
* where a regular pfet's threshold is.
xso0 idac tb0 c0 vdd18 sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xsd0 vss t0 c0 vdd18 sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xso1 idac tb1 c1 vdd18 sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
xsd1 vss t1 c1 vdd18 sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
xso2 idac tb2 c2 vdd18 sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9
xsd2 vss t2 c2 vdd18 sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9
xso3 idac tb3 c3 vdd18 sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 nf=16 ad=4.64 as=5.22 pd=36.64 ps=41.22
xsd3 vss t3 c3 vdd18 sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 nf=16 ad=4.64 as=5.22 pd=36.64 ps=41.22
xso4 idac tb4 c4 vdd18 sky130_fd_pr__pfet_01v8_lvt w=64 l=0.35 nf=32 ad=9.28 as=9.86 pd=73.28 ps=77.86
xsd4 vss t4 c4 vdd18 sky130_fd_pr__pfet_01v8_lvt w=64 l=0.35 nf=32 ad=9.28 as=9.86 pd=73.28 ps=77.86

* bit inverters
xip0 tb0 t0 vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xin0 tb0 t0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xip1 tb1 t1 vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xin1 tb1 t1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xip2 tb2 t2 vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xin2 tb2 t2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xip3 tb3 t3 vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xin3 tb3 t3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xip4 tb4 t4 vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xin4 tb4 t4 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

.ends jtp_dac
