* jtp_rep: replica feed to the output gate, with drain-supply compensation

.subckt jtp_rep vdd18 vss rep gate en drain low src src_fixed src_low

* enable inverter
xenp enb en vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xenn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* feed resistor, about 0.9 kohm
* The driver's drain drops a few mV at each rise of the drive, and the
* coupling capacitor copies the step onto the gate, so the bias must recover
* within a power level. With the coupling capacitor, the gate and the replica
* bypass the gate recovers with about 20 ns at tt and 30 ns at ss_cold
* (fits to v(rep) after a drive step). At 1.6 kohm the ss_cold sweep was still
* moving 0.056 dB after 40 cycles. Much less than 0.9 kohm and the feed loads
* the driver, whose load is 95 ohm.
xfeed rep gate vss sky130_fd_pr__res_high_po w=1.41 l=2.8

* RF bypass of the replica node, 10 pF
* Keeps the gate's RF out of the replica diode, where it would be rectified.
xbyp rep vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70

* gate pull-down
* Sits at the gate node itself, so the coupling capacitor can't lift the
* array when the driver collapses on disable.
xpdg gate hold vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xpdr rep hold vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* release delay
* The pull-downs stay on after en rises until ready has charged, because the
* reference's start-up injectors take pbias 0.44 V below its settled level at
* tt and the DAC copies it. Released with en, the replica bypass charged on
* that excess within 50 ns and the array drew 4.5 times Iq at tt and 7.7
* times at ff_cold (startup bench at code 16).
* 400 kohm of the narrowest res_high_po into 2 pF release the hold 0.52 us
* after en at tt and 0.36 (ff_cold) to 0.72 us (ss_hot) over the corners,
* after pbias has come back. A release at 0.29 us still kept the peak to
* 1.06 Iq at tt.
xrd en ready vss sky130_fd_pr__res_high_po w=0.35 l=400
xcr ready vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32
* Clears ready within 10 ns of en falling, so a short off time still gives
* the whole delay at the next enable.
xrclr ready enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* hold, NAND of en and ready
* en goes straight into the gate, so the disable still reaches the pull-downs
* through one gate.
xhpe hold en vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhpr hold ready vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhne hold en nh vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhnr nh ready vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* drain-supply compensation
* The replica sits near 1 V of VDS and can't see the drain rail, which pulls
* the array up by 6 % from 3.0 to 3.6 V at L = 0.6. About 130 kohm from the
* drain pin gives 17 uA that is mirrored 1:1 out of the gate node, so the gate
* sits lower by I_c (R_feed + 1/gm_rep), about 13 mV per volt of drain supply.
* Operating points of the core at code 16 leave -1.1 % to +1.1 % from 3.0 to
* 3.6 V over tt, ss and ff at -40, 27 and 85 C. A replica held at the drain
* voltage would need a 3.3 V bias supply on the core, and fingers of L = 1 um
* cost 3 dB of gain and 1 dB of P1dB at ss_hot.
* The kit draws res_high_po only at its fixed widths, so the 64 kohm halves use
* the narrowest, 0.35 um.
xrc1 drain ncm vss sky130_fd_pr__res_high_po w=0.35 l=63.5
xcm ncm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xrc2 ncm ncx vss sky130_fd_pr__res_high_po w=0.35 l=63.5

* compensation mirror, thick oxide
* ncx rises to the drain supply when en is low, so the mirror is thick oxide
* and the enable switches sit in both source legs, matched to keep the ratio.
xcd ncx ncx ncsd vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xcsink gate ncx ncss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xcswd ncsd en vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xcsws ncss en vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

* replica source switches, LVT 100/0.15 for every 4 fingers
* The low group's 16 fingers get four times the fixed group's switch, so every
* replica finger sees the same drop, about 1.3 mV at 166 uA (tt, code 16),
* and the DAC current divides evenly over the fingers that are on. The fixed
* group's switch is always on. Thin oxide is enough, because the gates sit at
* vdd18, the sources at src and the drains never above rep.
xswf src_fixed vdd18 src vss sky130_fd_pr__nfet_01v8_lvt w=100 l=0.15 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.38
xswl src_low low src vss sky130_fd_pr__nfet_01v8_lvt w=400 l=0.15 nf=80 ad=58 as=59.45 pd=423.2 ps=433.8

.ends jtp_rep
