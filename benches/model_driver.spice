* jiatrimpa model driver: jtp_drv's channel current over gate and drain voltage

.include {{header}}
.include {{netlist}}

* driver alone
* The supply pin is tied to the drain, so the load resistor carries nothing and
* the probe reads the channel. The gate is set through the bias pin.
vds supply 0 0
vprobe supply xdrv.d1 0
vgs ibias 0 0
rin rfin 0 1meg
rout gate 0 1meg
xdrv supply 0 rfin gate ibias jtp_drv

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
dc vds 0 {{vds_stop}} {{vds_step}} vgs 0 {{vgs_stop}} {{vgs_step}}
wrdata model_driver.txt v(supply) v(ibias) i(vprobe)
.endc
.end
