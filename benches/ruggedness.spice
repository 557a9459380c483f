* jiatrimpa ruggedness: bursts into a mismatched load, one phase a burst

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
blow lows 0 v = v(vdd18) * {{low}}
rlow lows low 1k
ven ens chip_vss {vdd18}
ren ens en 1k

* bursts
* Each starts on a zero crossing of the carrier and ends on one.
venvelope envelope 0 pulse(0 1 {{first}} {{ramp}} 1p {{width}} {{period}})
bdrive drive 0 v = {{amplitude}} * v(envelope) * sin(2*pi*{{f0}}*time)
xsource drive rfin_s jtp_source
vrf rfin rfin_s 0

* mismatched loads
* One load is switched in a few cycles before its burst and out a few cycles
* before the next, while the drive is off.
vprobe load loads 0
.model load_switch sw vt=0.5 vh=0.2 ron=1m roff=1g
{{loads}}

* time-step pacing
* A sine far above f0, isolated from the amplifier, keeps the step short
* through each burst and each ring-down window, and the step control takes
* long steps in between. Trapezoidal steps of 1/40 cycle everywhere gave the
* same figures within 3 mV and 0.01 dB for 1.5 times the CPU time (ff_cold),
* and gear at about 33 points a cycle read the drain 80 mV low.
vdrivewin drivewin 0 pulse(0 1 {{drive_first}} 1p 1p {{drive_width}} {{period}})
vwindow window 0 pulse(0 1 {{window_first}} 1p 1p {{window_width}} {{period}})
bpace pace 0 v = (v(drivewin) + v(window)) * sin(2*pi*{{pace}}*time)
rpace pace paced 1k
cpace paced 0 1p

.control
set num_threads=1
option method=trap
option klu
save v(load) i(vprobe) v(drain) i(vvdd) v(envelope)
tran {{tstep}} {{stop}} 0 {{tmax}}
set wr_vecnames
set wr_singlescale
wrdata {{output}} v(load) i(vprobe) v(drain) i(vvdd) v(envelope)
.endc
.end
