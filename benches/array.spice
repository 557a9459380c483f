jtp_out mirror ratio, output and replica drains at the replica's voltage

* fingers, and the replica's quiescent current at tt (core operating point, code 16)
.param output_fingers = 160
.param replica_fingers = 4
.param replica_current = 149u

vsupply supply 0 {vdd}
ireplica supply rep {replica_current}

* gate and drain follow the replica's diode voltage
egate gate 0 rep 0 1
edrain drive 0 rep 0 1
vdrain drive drain 0

xdut drain gate rep 0 0 jtp_out

* the figures reach the control section as node voltages
vratio ratio 0 {output_fingers / replica_fingers}
vcurrent current 0 {replica_current}

.control
set num_threads=1
op
let ratio_err_pct = 100 * abs(i(vdrain) / (v(ratio) * v(current)) - 1)
print ratio_err_pct
.endc

.end
