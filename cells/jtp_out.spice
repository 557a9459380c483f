* jtp_out: output array with replica fingers and dummies

.subckt jtp_out drain gate rep src vss src_fixed src_low

* output fingers, 160 x 5/0.6
* The drive sweep against Iq and array size (doc/failures.md) put P1dB at
* ss_hot at 7.3 dBm with 160 fingers at 6 mA, against 5.5 dBm with 128 at 4 mA.
* At 7.5 uA/um gm/ID is near 8. L = 0.6 keeps the gain and gate load; its
* drain-voltage pull on Id (6 % from 3.0 to 3.6 V) is cancelled in jtp_rep.
xmain drain gate src vss sky130_fd_pr__nfet_g5v0d10v5 w=800 l=0.6 nf=160 ad=116 as=117.45 pd=846.4 ps=856.98

* replica fingers, 4 fixed and 16 for the low setting, all 5/0.6
* Diode-connected, so they run at VDS = VGS near 1 V while the array sits at the
* rail. The DAC current is scaled for that from the tables.
* The 4 fixed fingers alone give N = 40. With the 16 low-setting fingers as well
* the same DAC current spreads over 20 (N = 8), so the array runs at a fifth
* of the current density. Both groups are switched in their sources in jtp_rep,
* because a switch at rep would have too little gate drive from vdd18.
xrep_fixed rep rep src_fixed vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.6 nf=4 ad=2.9 as=2.9 pd=21.16 ps=21.16
xrep_low rep rep src_low vss sky130_fd_pr__nfet_g5v0d10v5 w=80 l=0.6 nf=16 ad=14.5 as=11.6 pd=105.8 ps=84.64

* end dummies, one finger pair at each end of the rows
xdum1 src src src vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.6 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xdum2 src src src vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.6 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

.ends jtp_out
