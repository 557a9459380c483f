* trim host alone, code from .param and then from alterparam

.include $ROOT/benches/trim_host.spice

.param code=1

vdd vdd18 0 1.8
xhost vdd18 0 sclk sdi sle rst_n jtp_trim_host code={code} t_low=3u

.control
set num_threads=1

tran 1n 3.9u
meas tran rst_n_rise_1 when v(rst_n)=0.9 rise=1
meas tran sclk_rise_1_1 when v(sclk)=0.9 rise=1
meas tran sclk_rise_8_1 when v(sclk)=0.9 rise=8
meas tran sclk_rise_9_1 when v(sclk)=0.9 rise=9
meas tran sclk_rise_16_1 when v(sclk)=0.9 rise=16
meas tran sdi_load_0_1 find v(sdi) at=2.05u
meas tran sle_load_0_1 find v(sle) at=2.05u
meas tran sdi_load_1_1 find v(sdi) at=2.15u
meas tran sle_load_1_1 find v(sle) at=2.15u
meas tran sdi_load_2_1 find v(sdi) at=2.25u
meas tran sle_load_2_1 find v(sle) at=2.25u
meas tran sdi_load_3_1 find v(sdi) at=2.35u
meas tran sle_load_3_1 find v(sle) at=2.35u
meas tran sdi_load_4_1 find v(sdi) at=2.45u
meas tran sle_load_4_1 find v(sle) at=2.45u
meas tran sdi_load_5_1 find v(sdi) at=2.55u
meas tran sle_load_5_1 find v(sle) at=2.55u
meas tran sdi_load_6_1 find v(sdi) at=2.65u
meas tran sle_load_6_1 find v(sle) at=2.65u
meas tran sle_load_7_1 find v(sle) at=2.75u
meas tran sdi_low_0_1 find v(sdi) at=3.05u
meas tran sle_low_0_1 find v(sle) at=3.05u
meas tran sdi_low_1_1 find v(sdi) at=3.15u
meas tran sle_low_1_1 find v(sle) at=3.15u
meas tran sdi_low_2_1 find v(sdi) at=3.25u
meas tran sle_low_2_1 find v(sle) at=3.25u
meas tran sdi_low_3_1 find v(sdi) at=3.35u
meas tran sle_low_3_1 find v(sle) at=3.35u
meas tran sdi_low_4_1 find v(sdi) at=3.45u
meas tran sle_low_4_1 find v(sle) at=3.45u
meas tran sdi_low_5_1 find v(sdi) at=3.55u
meas tran sle_low_5_1 find v(sle) at=3.55u
meas tran sdi_low_6_1 find v(sdi) at=3.65u
meas tran sle_low_6_1 find v(sle) at=3.65u
meas tran sle_low_7_1 find v(sle) at=3.75u

alterparam code=22
reset
tran 1n 3.9u
meas tran rst_n_rise_22 when v(rst_n)=0.9 rise=1
meas tran sclk_rise_1_22 when v(sclk)=0.9 rise=1
meas tran sclk_rise_8_22 when v(sclk)=0.9 rise=8
meas tran sclk_rise_9_22 when v(sclk)=0.9 rise=9
meas tran sclk_rise_16_22 when v(sclk)=0.9 rise=16
meas tran sdi_load_0_22 find v(sdi) at=2.05u
meas tran sle_load_0_22 find v(sle) at=2.05u
meas tran sdi_load_1_22 find v(sdi) at=2.15u
meas tran sle_load_1_22 find v(sle) at=2.15u
meas tran sdi_load_2_22 find v(sdi) at=2.25u
meas tran sle_load_2_22 find v(sle) at=2.25u
meas tran sdi_load_3_22 find v(sdi) at=2.35u
meas tran sle_load_3_22 find v(sle) at=2.35u
meas tran sdi_load_4_22 find v(sdi) at=2.45u
meas tran sle_load_4_22 find v(sle) at=2.45u
meas tran sdi_load_5_22 find v(sdi) at=2.55u
meas tran sle_load_5_22 find v(sle) at=2.55u
meas tran sdi_load_6_22 find v(sdi) at=2.65u
meas tran sle_load_6_22 find v(sle) at=2.65u
meas tran sle_load_7_22 find v(sle) at=2.75u
meas tran sdi_low_0_22 find v(sdi) at=3.05u
meas tran sle_low_0_22 find v(sle) at=3.05u
meas tran sdi_low_1_22 find v(sdi) at=3.15u
meas tran sle_low_1_22 find v(sle) at=3.15u
meas tran sdi_low_2_22 find v(sdi) at=3.25u
meas tran sle_low_2_22 find v(sle) at=3.25u
meas tran sdi_low_3_22 find v(sdi) at=3.35u
meas tran sle_low_3_22 find v(sle) at=3.35u
meas tran sdi_low_4_22 find v(sdi) at=3.45u
meas tran sle_low_4_22 find v(sle) at=3.45u
meas tran sdi_low_5_22 find v(sdi) at=3.55u
meas tran sle_low_5_22 find v(sle) at=3.55u
meas tran sdi_low_6_22 find v(sdi) at=3.65u
meas tran sle_low_6_22 find v(sle) at=3.65u
meas tran sle_low_7_22 find v(sle) at=3.75u
.endc
.end
