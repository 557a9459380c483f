* trim register with its host, code 21, load, enable, disable and read-back

.include $ROOT/benches/trim_reg.spice
.include $ROOT/benches/trim_host.spice

.param code=21

vdd vdd18 0 1.8
xhost vdd18 0 sclk sdi sle rst_n jtp_trim_host code={code}
+ t_load=2u t_enable=4u t_disable=6u period=100n
xreg vdd18 0 sclk sdi sle rst_n sdo t0 t1 t2 t3 t4 en low jtp_trim_reg

* core inputs and the read-back pin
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
tran 1n 7.2u

* from time zero to the load
meas tran t4_start_min min v(t4) from=0 to=1.9u
meas tran t3_start_max max v(t3) from=0 to=1.9u
meas tran t2_start_max max v(t2) from=0 to=1.9u
meas tran t1_start_max max v(t1) from=0 to=1.9u
meas tran t0_start_max max v(t0) from=0 to=1.9u
meas tran en_start_max max v(en) from=0 to=1.9u
meas tran low_start_max max v(low) from=0 to=1.9u

* outputs after each latch
meas tran en_reset find v(en) at=1.9u
meas tran low_reset find v(low) at=1.9u
meas tran t4_reset find v(t4) at=1.9u
meas tran t3_reset find v(t3) at=1.9u
meas tran t2_reset find v(t2) at=1.9u
meas tran t1_reset find v(t1) at=1.9u
meas tran t0_reset find v(t0) at=1.9u

meas tran en_load find v(en) at=3.9u
meas tran low_load find v(low) at=3.9u
meas tran t4_load find v(t4) at=3.9u
meas tran t3_load find v(t3) at=3.9u
meas tran t2_load find v(t2) at=3.9u
meas tran t1_load find v(t1) at=3.9u
meas tran t0_load find v(t0) at=3.9u

meas tran en_enable find v(en) at=5.9u
meas tran low_enable find v(low) at=5.9u
meas tran t4_enable find v(t4) at=5.9u
meas tran t3_enable find v(t3) at=5.9u
meas tran t2_enable find v(t2) at=5.9u
meas tran t1_enable find v(t1) at=5.9u
meas tran t0_enable find v(t0) at=5.9u

meas tran en_disable find v(en) at=7.1u
meas tran low_disable find v(low) at=7.1u
meas tran t4_disable find v(t4) at=7.1u
meas tran t3_disable find v(t3) at=7.1u
meas tran t2_disable find v(t2) at=7.1u
meas tran t1_disable find v(t1) at=7.1u
meas tran t0_disable find v(t0) at=7.1u

* sdo while the next word goes in
meas tran sdo_reset_0 find v(sdo) at=2.025u
meas tran sdo_reset_1 find v(sdo) at=2.100u
meas tran sdo_reset_2 find v(sdo) at=2.200u
meas tran sdo_reset_3 find v(sdo) at=2.300u
meas tran sdo_reset_4 find v(sdo) at=2.400u
meas tran sdo_reset_5 find v(sdo) at=2.500u
meas tran sdo_reset_6 find v(sdo) at=2.600u

meas tran sdo_load_0 find v(sdo) at=4.025u
meas tran sdo_load_1 find v(sdo) at=4.100u
meas tran sdo_load_2 find v(sdo) at=4.200u
meas tran sdo_load_3 find v(sdo) at=4.300u
meas tran sdo_load_4 find v(sdo) at=4.400u
meas tran sdo_load_5 find v(sdo) at=4.500u
meas tran sdo_load_6 find v(sdo) at=4.600u

meas tran sdo_enable_0 find v(sdo) at=6.025u
meas tran sdo_enable_1 find v(sdo) at=6.100u
meas tran sdo_enable_2 find v(sdo) at=6.200u
meas tran sdo_enable_3 find v(sdo) at=6.300u
meas tran sdo_enable_4 find v(sdo) at=6.400u
meas tran sdo_enable_5 find v(sdo) at=6.500u
meas tran sdo_enable_6 find v(sdo) at=6.600u

.endc
.end
