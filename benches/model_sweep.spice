* jiatrimpa model check: drive levels around the model's 1 dB point, on transistors

.include {{header}}
.include {{netlist}}
.include {{root}}/cells/jtp_core.spice
.include {{root}}/benches/board.spice
.include {{root}}/benches/trim_drive.spice

* supplies at the corner
vvdd vdd 0 {vdd}
vvdd18 vdd18 0 {vdd18}

* amplifier in its application circuit, trimmed code
xboard vdd vdd18 0 en low t0 t1 t2 t3 t4 rfin load drain chip_vdd18 chip_vss jtp_board
xtrim vdd18 0 t0 t1 t2 t3 t4 jtp_trim_drive sweep=0 code={{code}}

* setting, from the board's 1.8 V as in the power bench, 1 for the low setting
blow lows 0 v = v(vdd18) * {{low}}
rlow lows low 1k
ven ens chip_vss {vdd18}
ren ens en 1k

* stepped drive
* Each level starts on a whole cycle, so the drive stays continuous.
bdrive drive 0 v = ({{amplitude}}) * sin(2*pi*{{f0}}*time)
xsource drive rfin_s jtp_source
vrf rfin rfin_s 0
xload load 0 jtp_load

.control
set num_threads=1
* Trapezoidal, because gear at 40 steps a cycle damps the carrier and put
* the 1 dB point 0.08 dB (tt) to 0.2 dB (ff_cold) low.
option method=trap
save v(load) v(drain) i(vvdd) i(vvdd18) v(rfin) i(vrf)
tran {{tmax}} {{stop}} 0 {{tmax}}
set wr_vecnames
wrdata model_sweep.txt v(load) v(drain) i(vvdd) i(vvdd18) v(rfin) i(vrf)
.endc
.end
