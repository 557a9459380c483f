* jiatrimpa model driver: jtp_drv's channel current and charges over gate and drain voltage, and its bias diode's

.include {{header}}
.include {{netlist}}

* driver alone, in the setting of the run
* The drain is forced through the probe and the gate set through the bias pin.
* The channel current is read off both parts' devices, because the loads carry
* current from the 1.8 V pin, which also feeds the setting inverter.
vdd18 vdd18 0 1.8
vds supply 0 0
vprobe supply xdrv.d1 0
vgs ibias 0 0
rin rfin 0 1meg
rout gate 0 1meg
vlow low 0 {{low_v}}
xdrv vdd18 0 rfin gate ibias low jtp_drv

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(supply) v(ibias) i(vgs) @m.xdrv.xdrvf.msky130_fd_pr__nfet_01v8[id] @m.xdrv.xdrvs.msky130_fd_pr__nfet_01v8[id]
save @m.xdrv.xdrvf.msky130_fd_pr__nfet_01v8[qg] @m.xdrv.xdrvs.msky130_fd_pr__nfet_01v8[qg]
save @m.xdrv.xdrvf.msky130_fd_pr__nfet_01v8[qd] @m.xdrv.xdrvs.msky130_fd_pr__nfet_01v8[qd]
save @m.xdrv.xdrvf.msky130_fd_pr__nfet_01v8[capbd] @m.xdrv.xdrvs.msky130_fd_pr__nfet_01v8[capbd]
dc vds 0 {{vds_stop}} {{vds_step}} vgs 0 {{vgs_stop}} {{vgs_step}}
let ichannel = @m.xdrv.xdrvf.msky130_fd_pr__nfet_01v8[id] + @m.xdrv.xdrvs.msky130_fd_pr__nfet_01v8[id]
wrdata model_driver.txt v(supply) v(ibias) ichannel

* charges of both parts
let qgate = @m.xdrv.xdrvf.msky130_fd_pr__nfet_01v8[qg] + @m.xdrv.xdrvs.msky130_fd_pr__nfet_01v8[qg]
let qdrain = @m.xdrv.xdrvf.msky130_fd_pr__nfet_01v8[qd] + @m.xdrv.xdrvs.msky130_fd_pr__nfet_01v8[qd]
let cjunction = @m.xdrv.xdrvf.msky130_fd_pr__nfet_01v8[capbd] + @m.xdrv.xdrvs.msky130_fd_pr__nfet_01v8[capbd]
wrdata model_driver_charge.txt v(supply) v(ibias) qgate qdrain cjunction

* bias diode alone, with the driver's drain at 0 V
dc vgs 0 {{vgs_stop}} {{vgs_step}}
wrdata model_bias.txt v(ibias) i(vgs)
.endc
.end
