* jtp_drv: 1.8 V class-A driver, split for the low setting

.subckt jtp_drv vdd18 vss rfin gate ibias low

* input coupling, 10 pF
* Blocks the board's DC-coupled 50 ohm source from the driver bias.
xcin rfin g1 sky130_fd_pr__cap_mim_m3_1 w=70 l=70

* termination, 50 ohm to an AC ground
* Returned to the bias node, which the bypass holds at RF, so the match needs
* no DC path through the source.
xterm g1 ibias sky130_fd_pr__res_generic_po w=10 l=10.3
xbyb ibias vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100

* bias diode, 1/80 of the driver
* ibias is 125 uA at tt and 27 C at code 16 in both settings, so the whole
* driver runs at 10 mA and the fixed part alone at 5.9 mA.
xbias ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* fixed part, 45 x 5/0.15
* In the low setting 0 dBm at the load needs 3.1 to 3.4 mA peak from the
* driver at every corner with the drawn array, mostly into the gate's
* capacitance with Miller (19 mS against 9.4 mS of load conductance, referred
* to the gate). The low bias is flat over temperature and scaled by the trim
* code, so the driver's current is within a few % at tt, ss_hot and ss_cold,
* and the size sits between two rows: 47 fingers took 20.02 mW at tt against
* the 20 mW row, and ss_hot needs about 5.6 mA for 60 % of it as signal
* (power bench, drawn array). Each finger costs about 0.22 mW at tt in the
* low setting.
xdrvf d1 g1 vss vss sky130_fd_pr__nfet_01v8 w=225 l=0.15 nf=45 ad=33.35 as=33.35 pd=243.34 ps=243.34

* switched part, 35 x 5/0.15
* Its source switch opens in the low setting. With the fixed part it makes the
* high setting's 80 fingers.
xdrvs d1 g1 ds vss sky130_fd_pr__nfet_01v8 w=175 l=0.15 nf=35 ad=26.1 as=26.1 pd=190.44 ps=190.44

* source switch of the switched part, LVT 1200/0.15
* 0.65 ohm at 1.8 V. The 4.4 mA it carries drops 2.9 mV, and the degeneration
* costs the high setting's driver about 0.15 dB of gain.
xsws ds lowb vss vss sky130_fd_pr__nfet_01v8_lvt w=1200 l=0.15 nf=240 ad=174 as=175.45 pd=1269.6 ps=1280.18

* loads, 162 ohm fixed and 230 ohm switched
* Each carries its own part's current at the same 0.95 V drop, so d1 stays near
* 0.85 V in both settings. The switched branch is 220 ohm of poly plus its PMOS
* switch, and opens on the same edge as the source switch.
xloadf vdd18 d1 sky130_fd_pr__res_generic_po w=12 l=40.3
xswl ls low vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=200 l=0.15 nf=40 ad=29 as=30.45 pd=211.6 ps=222.18
xloads ls d1 sky130_fd_pr__res_generic_po w=8 l=36.6

* setting select
* low comes from a register output. The inverter drives about 3 pF of switch
* gate, so it settles in under a nanosecond.
xlowp lowb low vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xlown lowb low vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

* coupling to the output gate, 10 pF
* Against about 1.5 pF of gate with Miller, 87 % of the swing reaches the array.
xcout d1 gate sky130_fd_pr__cap_mim_m3_1 w=70 l=70

* supply bypass, 40 pF
xbyp vdd18 vss sky130_fd_pr__cap_mim_m3_1 w=141 l=141

* bypass damping, 160 pF and 3 ohm
* The bonds of both rails (2 nH in all) ring with the 40 pF bypass below the
* carrier with almost no loss. The branch is four times the bypass and its
* resistor is near the loop's sqrt(L/C), which takes the rail from about
* 8 ohm to 2.7 ohm at 850 MHz. Under rated drive the rail then carries 23 mV
* of the carrier and the reference resistor 0.7 mV (whole bench at tt).
* 32 um wide for the RF current.
xbypd vdd18 nbypd sky130_fd_pr__cap_mim_m3_1 w=283 l=283
xrbypd nbypd vss sky130_fd_pr__res_generic_po w=32 l=2

* wire loads
cd1 d1 vss 40f
cg1 g1 vss 30f

.ends jtp_drv
