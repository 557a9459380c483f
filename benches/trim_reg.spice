* jtp_trim_reg, RTL in Icarus through d_cosim

.subckt jtp_trim_reg vdd18 vss sclk sdi sle rst_n sdo t0 t1 t2 t3 t4 en low

* inputs to the 1.8 V scale
* Each input is divided by the rail so that the fixed bridge threshold sits at
* mid-rail at every corner and during the ramp.
bsclk sclk_r vss v = v(sclk, vss) * 1.8 / max(v(vdd18, vss), 0.2)
bsdi sdi_r vss v = v(sdi, vss) * 1.8 / max(v(vdd18, vss), 0.2)
bsle sle_r vss v = v(sle, vss) * 1.8 / max(v(vdd18, vss), 0.2)
brst rst_n_r vss v = v(rst_n, vss) * 1.8 / max(v(vdd18, vss), 0.2)

* reset at time zero
* The shim starts every input at 0 and passes on changes only, so an rst_n that
* is low from the start would never reset the flops. We hold it high for the
* first nanosecond to give them a falling edge.
vstart start vss pwl(0 1.8 1n 1.8 1.1n 0)
bstart rst_n_start vss v = max(v(rst_n_r, vss), v(start, vss))

* pins to logic
* A single threshold, because adc_bridge passes an unknown level between in_low
* and in_high, and Icarus takes 0 to x and x to 1 as two rising sclk edges.
ain [%vd(sclk_r vss) %vd(sdi_r vss) %vd(sle_r vss) %vd(rst_n_start vss)]
+ [sclk_d sdi_d sle_d rst_n_d] trim_reg_in
.model trim_reg_in adc_bridge in_low=0.9 in_high=0.9
+ rise_delay=100p fall_delay=100p

* register
* Ports go in declaration order, inputs first, and a vector MSB first, so
* trim[4:0] lands on t4 down to t0. ngspice lowercases the sim_args path, so the
* project root must have no capitals. Icarus runs once per ngspice process, so a
* deck can hold one register and can't run it again after a reset.
areg [sclk_d sdi_d sle_d rst_n_d] [sdo_d t4_d t3_d t2_d t1_d t0_d en_d low_d] trim_reg_rtl
.model trim_reg_rtl d_cosim simulation="ivlng" delay=300p
+ sim_args=["$ROOT/build/rtl/jtp_trim_reg.vvp"]

* logic to pins
* dac_bridge drives its outputs against node 0, not vss.
aout [sdo_d t4_d t3_d t2_d t1_d t0_d en_d low_d]
+ [sdo_n t4_n t3_n t2_n t1_n t0_n en_n low_n] trim_reg_out
.model trim_reg_out dac_bridge out_low=0 out_high=1.8 out_undef=0.9
+ t_rise=100p t_fall=100p

* hold of the reset code
* The shim drives every output low until the reset edge has come through
* (1.5 ns), which is code 0. t4 is held high for the first 2 ns so that the core
* sees code 16 from time zero.
vhold hold vss pwl(0 1.8 2n 1.8 2.1n 0)

* outputs
* Each output goes through a two-inverter buffer of the kit's devices on the
* chip rails, which gives real edges and a cell's output resistance (about
* 3 kohm up, 1.5 kohm down). A behavioural source scaled by the rails would
* close a loop through the supply bonds that stalls the time step.
bt4 t4_h 0 v = max(v(t4_n), v(hold, vss))
xbsdo sdo_n sdo vdd18 vss jtp_trim_buf
xbt4 t4_h t4 vdd18 vss jtp_trim_buf
xbt3 t3_n t3 vdd18 vss jtp_trim_buf
xbt2 t2_n t2 vdd18 vss jtp_trim_buf
xbt1 t1_n t1 vdd18 vss jtp_trim_buf
xbt0 t0_n t0 vdd18 vss jtp_trim_buf
xben en_n en vdd18 vss jtp_trim_buf
xblow low_n low vdd18 vss jtp_trim_buf

* output wiring
csdo sdo vss 10f
ct4 t4 vss 10f
ct3 t3 vss 10f
ct2 t2 vss 10f
ct1 t1 vss 10f
ct0 t0 vss 10f
cen en vss 10f
clow low vss 10f

.ends jtp_trim_reg

* output buffer, sized like a small standard-cell buffer
.subckt jtp_trim_buf in out vdd18 vss
xp1 mid in vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn1 mid in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp2 out mid vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn2 out mid vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
.ends jtp_trim_buf
