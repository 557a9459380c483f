* jiatrimpa whole: power-up, register load, enable, rated drive, setting changes, disable under drive

.include cells/jtp_core.spice
.include benches/board.spice
.include benches/trim_reg.spice
.include benches/trim_host.spice

* trimmed code, rated drive
* The rated drive is -8 dBm available from the 50 ohm source, near 3 dB
* compression at the typical corner. It starts 1.85 us after en rises,
* because the reference overshoots at enable and needs that long to settle
* within 0.1 % (0.3 us time constant at tt), so that its current can be
* compared with and without drive.
.param code=21
.param f0=850e6 drive_dbm=-8 t_rf=3.9u

* supplies, ramped together over 0.5 us
vvdd vdd 0 pwl(0 0 0.5u {vdd})
vvdd18 vdd18 0 pwl(0 0 0.5u {vdd18})

* amplifier in its application circuit
xboard vdd vdd18 0 en low t0 t1 t2 t3 t4 rfin load drain chip_vdd18 chip_vss jtp_board

* trim register and its host
* The register sits on the chip rails and the host on the board supply. The
* register starts at code 16 with en low. The host loads the complement of the
* trimmed code with en low (latched at 1.25 us), then the trimmed code with en
* high (2.05 us). Under drive it selects the low setting (4.25 us), the high
* setting again (5.05 us), and clears en (5.85 us).
xreg chip_vdd18 chip_vss sclk sdi sle rst_n sdo t0 t1 t2 t3 t4 en low jtp_trim_reg
xhost vdd18 0 sclk sdi sle rst_n jtp_trim_host code={code} load_code={31-code}
+ t_load=0.5u t_enable=1.3u t_low=3.5u t_high=4.3u t_disable=5.1u

* rated drive, from a zero crossing at t_rf
bdrive drive 0 v = (time > {t_rf}) * sqrt(0.4*pow(10, ({drive_dbm})/10)) * sin(2*pi*{f0}*time)
xsource drive rfin_s jtp_source
vrf rfin rfin_s 0
xload load 0 jtp_load

.control
set num_threads=1
save v(load) v(drain) i(vvdd) i(v.xboard.vdrain) v(en) v(low) v(t0) v(t1) v(t2) v(t3) v(t4) v(chip_vdd18) v(chip_vss) v(xboard.xcore.xref.nres)
tran 0.5n 6.05u 0 5n
set wr_vecnames
wrdata whole.txt v(load) v(drain) i(vvdd) i(v.xboard.vdrain) v(en) v(low) v(t0) v(t1) v(t2) v(t3) v(t4) v(chip_vdd18) v(chip_vss) v(xboard.xcore.xref.nres)
.endc
.end
