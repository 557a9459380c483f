* trim register with en high, high to low to high setting, code 13

.include $ROOT/benches/trim_reg.spice
.include $ROOT/benches/trim_host.spice

.param code=13

vdd vdd18 0 1.8
xhost vdd18 0 sclk sdi sle rst_n jtp_trim_host code={code}
+ t_load=1u t_enable=2u t_low=3u t_high=4u period=100n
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
tran 1n 5u

* outputs in each setting
meas tran en_enable find v(en) at=2.9u
meas tran low_enable find v(low) at=2.9u
meas tran t4_enable find v(t4) at=2.9u
meas tran t3_enable find v(t3) at=2.9u
meas tran t2_enable find v(t2) at=2.9u
meas tran t1_enable find v(t1) at=2.9u
meas tran t0_enable find v(t0) at=2.9u

meas tran en_low find v(en) at=3.9u
meas tran low_low find v(low) at=3.9u
meas tran t4_low find v(t4) at=3.9u
meas tran t3_low find v(t3) at=3.9u
meas tran t2_low find v(t2) at=3.9u
meas tran t1_low find v(t1) at=3.9u
meas tran t0_low find v(t0) at=3.9u

meas tran en_high find v(en) at=4.9u
meas tran low_high find v(low) at=4.9u
meas tran t4_high find v(t4) at=4.9u
meas tran t3_high find v(t3) at=4.9u
meas tran t2_high find v(t2) at=4.9u
meas tran t1_high find v(t1) at=4.9u
meas tran t0_high find v(t0) at=4.9u

* latch edges at start + 7.5 periods
meas tran low_rise when v(low)=0.9 rise=1
meas tran low_fall when v(low)=0.9 fall=1

* sdo while the high word goes in
meas tran sdo_low_0 find v(sdo) at=4.025u
meas tran sdo_low_1 find v(sdo) at=4.100u
meas tran sdo_low_2 find v(sdo) at=4.200u
meas tran sdo_low_3 find v(sdo) at=4.300u
meas tran sdo_low_4 find v(sdo) at=4.400u
meas tran sdo_low_5 find v(sdo) at=4.500u
meas tran sdo_low_6 find v(sdo) at=4.600u
.endc
.end
