* jtp_core: jiatrimpa amplifier core

.subckt jtp_core vdd18 vss en low t0 t1 t2 t3 t4 rfin drain src

* bias supply filter, 50 ohm and 50 pF
* The chip's 1.8 V rail carries tens of mV of the carrier under drive. The
* corner is 64 MHz, 22 dB down at 850 MHz, and the reference, DAC and ibias
* (0.37 mA) drop 19 mV across it. The driver stays on the unfiltered rail.
xrf vdd18 vdd18_filtered sky130_fd_pr__res_generic_po w=10 l=10.3
xcf vdd18_filtered vss sky130_fd_pr__cap_mim_m3_1 w=158 l=158

xref vdd18_filtered vss en low t0 t1 t2 t3 t4 pbias pcas ibias jtp_ref
xdac vdd18_filtered vss pbias pcas t0 t1 t2 t3 t4 rep jtp_dac
xrep vdd18 vss rep gate en drain low src src_fixed src_low jtp_rep
xdrv vdd18 vss rfin gate ibias low jtp_drv
xout drain gate rep src vss src_fixed src_low jtp_out

* wire loads
* Bias lines run about 300 um from the reference corner to the array.
cpbias pbias vss 30f
cpcas pcas vss 30f
cibias ibias vss 30f
crep rep vss 40f
cgate gate vss 60f
crfin rfin vss 40f

.ends jtp_core
