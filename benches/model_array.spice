* jiatrimpa model array: jtp_out's drain current over gate and drain voltage, and its replica's

.include {{header}}
.include {{netlist}}

* array alone
vds drain 0 0
vgs gate 0 0
vrep rep 0 0
xout drain gate rep 0 0 0 src_low jtp_out
* low-setting replica fingers off, as in the high setting
rlow src_low 0 1g

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
dc vds 0 {{vds_stop}} {{vds_step}} vgs 0 {{vgs_stop}} {{vgs_step}}
wrdata model_array.txt v(drain) v(gate) i(vds)

* replica fingers, diode-connected
dc vrep 0 {{vgs_stop}} {{vgs_step}}
wrdata model_replica.txt v(rep) i(vrep)
.endc
.end
