* jiatrimpa model array: jtp_out's drain current and charges over gate and drain voltage, and its replica's

.include {{header}}
.include {{netlist}}

* array alone
vds drain 0 0
vgs gate 0 0
vrep rep 0 0
vbody body 0 0
xout drain gate rep 0 body 0 src_low jtp_out
* low-setting replica fingers, off in the high setting and on in the low one
rlow src_low 0 {{replica_low_ohm}}

.control
set num_threads=1
set wr_vecnames
set wr_singlescale

* replica fingers, diode-connected
dc vrep 0 {{vgs_stop}} {{vgs_step}}
wrdata model_replica.txt v(rep) i(vrep)

* body effect of both, from the body {{body_step}} V above and below the source
* The array sits at 3.3 V of drain, near its bias.
alter vds dc = 3.3
alter vbody dc = {{body_step}}
dc vgs 0 {{vgs_stop}} {{vgs_step}}
wrdata model_body_array_up.txt v(gate) i(vds)
dc vrep 0 {{vgs_stop}} {{vgs_step}}
wrdata model_body_replica_up.txt v(rep) i(vrep)
alter vbody dc = -{{body_step}}
dc vgs 0 {{vgs_stop}} {{vgs_step}}
wrdata model_body_array_down.txt v(gate) i(vds)
dc vrep 0 {{vgs_stop}} {{vgs_step}}
wrdata model_body_replica_down.txt v(rep) i(vrep)

* array with the body at the source, last, because the fingers' charges are
* saved from here on and would slow the sweeps above
alter vds dc = 0
alter vbody dc = 0
save v(drain) v(gate) v(rep) i(vds) i(vrep)
{{finger_saves}}
dc vds 0 {{vds_stop}} {{vds_step}} vgs 0 {{vgs_stop}} {{vgs_step}}
wrdata model_array.txt v(drain) v(gate) i(vds)

* charges of the output fingers, summed over every finger
* A finger drawn the other way round still reports the drain node's charge
* as qd, because the model names the drain by its mode, but its drain
* junction is its capbs.
{{finger_sums}}
wrdata model_array_charge.txt v(drain) v(gate) qgate qdrain cjunction
.endc
.end
