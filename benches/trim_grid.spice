* jiatrimpa trim check: the chosen code over the supply grid

.include {{header}}
.include {{netlist}}
.include {{root}}/cells/jtp_core.spice
.include {{root}}/benches/board.spice
.include {{root}}/benches/trim_drive.spice

* supplies
* Both rails ramp up from zero, then step through the nine pairs.
vvdd vdd 0 pwl({{vdd_points}})
vvdd18 vdd18 0 pwl({{vdd18_points}})

* temperature probe
btemp tn 0 v = temper
rtemp tn 0 1k

* amplifier in its application circuit, no drive
xboard vdd vdd18 0 en low t0 t1 t2 t3 t4 rfin load drain chip_vdd18 chip_vss jtp_board
xtrim chip_vdd18 chip_vss t0 t1 t2 t3 t4 jtp_trim_drive sweep=0 code={{code}}
xsource 0 rfin jtp_source
xload load 0 jtp_load

* enable, like a register output
* en has its own source that follows the 1.8 V rail. A B-source copying
* chip_vdd18 stalled the timestep on code edges in some mismatch samples.
ven ens chip_vss pwl({{vdd18_points}})
ren ens en 1k

* setting, like a register output
* low has its own source for the same reason, at the rail in the low setting.
vlow lows chip_vss pwl({{low_points}})
rlow lows low 1k

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
option method=gear
option temp={{temp}}
save vvdd#branch v(vdd) v(vdd18) v(tn)
tran {{tstep}} {{stop}} 0 {{tmax}}
wrdata {{output}} vvdd#branch v(vdd) v(vdd18) v(tn)
.endc
.end
