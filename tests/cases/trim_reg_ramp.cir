* trim register on a vdd18 ramp, load and enable of one code

.include $ROOT/benches/trim_reg.spice
.include $ROOT/benches/trim_host.spice

.param code=1

vdd vdd18 0 pwl(0 0 300n 1.8)
xhost vdd18 0 sclk sdi sle rst_n jtp_trim_host code={code}
+ t_load=1u t_enable=2u
xreg vdd18 0 sclk sdi sle rst_n sdo t0 t1 t2 t3 t4 en low jtp_trim_reg

clsdo sdo 0 20f
clt0 t0 0 20f
clt1 t1 0 20f
clt2 t2 0 20f
clt3 t3 0 20f
clt4 t4 0 20f
clen en 0 20f
cllow low 0 20f

.control
set num_threads=1
tran 1n 2.9u

* ramp and reset
let t4_gap = abs(v(vdd18) - v(t4))
* The buffer follows the rail once it is above the threshold of its devices.
meas tran t4_gap_ramp max t4_gap from=0.2u to=0.95u
meas tran t3_ramp max v(t3) from=0 to=0.95u
meas tran t2_ramp max v(t2) from=0 to=0.95u
meas tran t1_ramp max v(t1) from=0 to=0.95u
meas tran t0_ramp max v(t0) from=0 to=0.95u
meas tran en_ramp max v(en) from=0 to=0.95u
meas tran low_ramp max v(low) from=0 to=0.95u

* load and enable
meas tran en_load find v(en) at=1.9u
meas tran low_load find v(low) at=1.9u
meas tran t4_load find v(t4) at=1.9u
meas tran t3_load find v(t3) at=1.9u
meas tran t2_load find v(t2) at=1.9u
meas tran t1_load find v(t1) at=1.9u
meas tran t0_load find v(t0) at=1.9u
meas tran en_enable find v(en) at=2.9u
meas tran low_enable find v(low) at=2.9u
meas tran t4_enable find v(t4) at=2.9u
meas tran t3_enable find v(t3) at=2.9u
meas tran t2_enable find v(t2) at=2.9u
meas tran t1_enable find v(t1) at=2.9u
meas tran t0_enable find v(t0) at=2.9u

* sdo while the enable word goes in
meas tran sdo_load_0 find v(sdo) at=2.025u
meas tran sdo_load_1 find v(sdo) at=2.100u
meas tran sdo_load_2 find v(sdo) at=2.200u
meas tran sdo_load_3 find v(sdo) at=2.300u
meas tran sdo_load_4 find v(sdo) at=2.400u
meas tran sdo_load_5 find v(sdo) at=2.500u
meas tran sdo_load_6 find v(sdo) at=2.600u
.endc
.end
