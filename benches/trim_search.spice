* jiatrimpa trim search: every code at 27 C, 3.3 V and 1.8 V

.include {{header}}
.include {{netlist}}
.include {{root}}/cells/jtp_core.spice
.include {{root}}/benches/board.spice
.include {{root}}/benches/trim_drive.spice

* supplies
* Both rails ramp up from zero, so the reference has to start by itself.
vvdd vdd 0 pwl(0 0 100n 0 200n 3.3)
vvdd18 vdd18 0 pwl(0 0 100n 0 200n 1.8)

* temperature probe
btemp tn 0 v = temper
rtemp tn 0 1k

* amplifier in its application circuit, no drive
xboard vdd vdd18 0 en low t0 t1 t2 t3 t4 rfin load drain chip_vdd18 chip_vss jtp_board
xtrim chip_vdd18 chip_vss t0 t1 t2 t3 t4 jtp_trim_drive sweep=1 tstart={{lead}} tstep={{step}}
xsource 0 rfin jtp_source
xload load 0 jtp_load

* enable, like a register output
* en has its own source that follows the 1.8 V rail. A B-source copying
* chip_vdd18 stalled the timestep on code edges in some mismatch samples.
ven ens chip_vss pwl(0 0 100n 0 200n 1.8)
ren ens en 1k

* high setting
* A source scaled by the chip rails here stalled the time step at the code
* 15 to 16 edge (tt, drawn array).
rlow low chip_vss 1k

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
