* jiatrimpa load pull: one mismatched load, two drive levels from the operating point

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

* setting, 1 for the low setting
blow lows 0 v = v(vdd18) * {{low}}
rlow lows low 1k
ven ens chip_vss {vdd18}
ren ens en 1k

* drive: the first level from the operating point on, then 3 dB more
* The step falls on a whole cycle, so the drive stays continuous.
bdrive drive 0 v = ({{amplitude}}) * sin(2*pi*{{f0}}*time)
xsource drive rfin_s jtp_source
vrf rfin rfin_s 0

* mismatched load behind a current probe
* A capacitive load leaves the node between it and the DC block without a DC
* path, so 1 Gohm to ground is added for the operating point.
vprobe load mismatch 0
rfloat mismatch 0 1g
{{load}}

.control
* Trapezoidal integration, because gear at 40 points a cycle damps the
* output network: the 50 ohm centre at tt read 0.08 dB under the power bench,
* whose sweep runs trapezoidal after its reset, and under gear at 80 points a
* cycle.
set num_threads=1
option method=trap
option klu
save v(load) v(drain) i(vvdd) i(vvdd18) v(rfin) i(vrf) i(vprobe)
tran {{tmax}} {{stop}} 0 {{tmax}}
set wr_vecnames
wrdata loadpull.txt v(load) v(drain) i(vvdd) i(vvdd18) v(rfin) i(vrf) i(vprobe)
rusage time
.endc
.end
