jtp_out mirror ratio in both settings, output and replica drains at the replica's voltage

* fingers, and the replica's quiescent current at tt (core operating point, code 16)
.param output_fingers = 160
.param fixed_fingers = 4
.param low_fingers = 16
.param replica_current = 149u

vsupply supply 0 {vdd}

* high setting
* The low fingers' sources get only a bench resistor, which takes 0.6 nA
* (4 ppm of the replica current) in this bench at tt.
ihigh supply rep_high {replica_current}
egate_high gate_high 0 rep_high 0 1
edrain_high drive_high 0 rep_high 0 1
vdrain_high drive_high drain_high 0
xhigh drain_high gate_high rep_high 0 0 0 open_high jtp_out
ropen open_high 0 1g

* low setting
ilow supply rep_low {replica_current}
egate_low gate_low 0 rep_low 0 1
edrain_low drive_low 0 rep_low 0 1
vdrain_low drive_low drain_low 0
xlow drain_low gate_low rep_low 0 0 0 0 jtp_out

* the figures reach the control section as node voltages
vratio_high ratio_high 0 {output_fingers / fixed_fingers}
vratio_low ratio_low 0 {output_fingers / (fixed_fingers + low_fingers)}
vcurrent current 0 {replica_current}

.control
set num_threads=1
op
let ratio_err_high_pct = 100 * abs(i(vdrain_high) / (v(ratio_high) * v(current)) - 1)
let ratio_err_low_pct = 100 * abs(i(vdrain_low) / (v(ratio_low) * v(current)) - 1)
let ratio_err_pct = ratio_err_high_pct
if ratio_err_low_pct > ratio_err_high_pct
  let ratio_err_pct = ratio_err_low_pct
end
print ratio_err_high_pct
print ratio_err_low_pct
print ratio_err_pct
.endc

.end
