* jtp_drv: 1.8 V class-A driver

.subckt jtp_drv vdd18 vss rfin gate ibias

* input coupling, 10 pF
* Blocks the board's DC-coupled 50 ohm source from the driver bias.
xcin rfin g1 sky130_fd_pr__cap_mim_m3_1 w=70 l=70

* termination, 50 ohm to an AC ground
* Returned to the bias node, which the bypass holds at RF, so the match needs
* no DC path through the source.
xterm g1 ibias sky130_fd_pr__res_generic_po w=10 l=10.3
xbyb ibias vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100

* bias diode, 1/80 of the driver
* ibias is 125 uA, so the driver runs at 10 mA.
xbias ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* driver, 80 x 5/0.15
* gm/ID near 9.6 at 10 mA gives 96 mS. The output gate wants about 0.5 V peak
* through the coupling divider.
xdrv d1 g1 vss vss sky130_fd_pr__nfet_01v8 w=400 l=0.15 nf=80 ad=58 as=59.45 pd=423.2 ps=433.8

* load, 95 ohm
* 0.95 V drop at 10 mA leaves d1 near 0.85 V, centred for the swing. 20 um wide
* for 10 mA of DC.
xload vdd18 d1 sky130_fd_pr__res_generic_po w=20 l=39.5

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
