* jiatrimpa power: trim at 27 C, then the drive sweep

.include cells/jtp_core.spice
.include benches/board.spice
.include benches/trim_drive.spice
.include benches/trim_target.spice

* trim point and drive schedule, set from the control section
.param trimming=1 sweep=1 code=16 tstep=250n

* setting, 1 for the low setting
.param low=0
.param f0=850e6 start_dbm=-30 step_db=1 levels=30 level_cycles=40 lead_cycles=120
.param coarse_levels=0 coarse_step_db=0

* supplies
* During the trim the rails sit at 3.3 V and 1.8 V whatever the corner.
vvdd vdd 0 {trimming*3.3 + (1-trimming)*vdd}
vvdd18 vdd18 0 {trimming*1.8 + (1-trimming)*vdd18}

* temperature and setting probes
btemp tn 0 v = temper
rtemp tn 0 1k
vlowprobe lowprobe 0 {low}
rlowprobe lowprobe 0 1k

* amplifier in its application circuit
xboard vdd vdd18 0 en low t0 t1 t2 t3 t4 rfin load drain chip_vdd18 chip_vss jtp_board
xtrim vdd18 0 t0 t1 t2 t3 t4 jtp_trim_drive code={code} sweep={sweep} tstep={tstep}

* setting, from the board's 1.8 V like the trim pins, the high setting during
* the trim
blow lows 0 v = v(vdd18) * ({(1-trimming)*low})
rlow lows low 1k
ven ens chip_vss {trimming*1.8 + (1-trimming)*vdd18}
ren ens en 1k

* stepped drive
* Levels change at a zero crossing of the carrier, so the drive stays continuous.
* The first coarse_levels steps are coarse_step_db each, the rest step_db.
bdrive drive 0 v = ({1-trimming}) * sqrt(0.4*pow(10, ({start_dbm} + {coarse_step_db}*min({coarse_levels}, max(0, min({levels}-1, floor((time*{f0} - {lead_cycles})/{level_cycles})))) + {step_db}*max(0, max(0, min({levels}-1, floor((time*{f0} - {lead_cycles})/{level_cycles}))) - {coarse_levels}))/10)) * sin(2*pi*{f0}*time)
xsource drive rfin_s jtp_source
vrf rfin rfin_s 0
xload load 0 jtp_load

.control
set num_threads=1
option method=gear

* corner temperature, kept for after the trim
op
let tc = v(tn)
set tcs = "$&tc"
let iq_op = v(iq_target)
set iq_target = "$&iq_op"
let low_setting = v(lowprobe)
set low_setting = "$&low_setting"

* trim at 27 C, every code
option temp=27
save i(vvdd) 
tran 2n 9.2u 0 10n
let iq_target = $iq_target
let best = -1
let best_err = 1e9
let k = 0
while k < 32
  let from = 1u + (k + 0.6)*250n
  let to = 1u + (k + 1)*250n
  let trim_iq = 0
  meas tran trim_iq avg i(vvdd) from=$&from to=$&to
  if trim_iq = 0
    echo "trim measurement failed at code $&k"
  end
  let err = abs(-trim_iq/iq_target - 1)
  if err < best_err
    let best_err = err
    let best = k
  end
  let k = k + 1
end
set code = "$&best"
let trim_code = best
print trim_code
echo "trim code $code, error $&best_err"

* drive sweep at the corner
* From 20 dB below the 1 dB point to at least 2 dB past 3 dB compression, with
* 4 dB steps up to 8 dB below the first 1 dB point at any corner. The gate bias
* recovers from each drive step with about 20 ns at tt and 30 ns at ss_cold
* (26 cycles), so the two 10-cycle windows sit 30 cycles apart in a 60-cycle
* level. The high setting ends at -1 dBm and the low one at +2 dBm: one level
* less in each left ff, 3.0 V and 1.62 V, 85 C only 1.95 and 1.74 dB past 3 dB
* compression (make crossings).
set f0 = 850e6
set start_dbm = -33
set step_db = 1
set coarse_levels = 3
set coarse_step_db = 4
set levels = 24
set level_cycles = 60
set tau_cycles = 30
if $low_setting > 0.5
  set levels = 27
  set level_cycles = 80
  set tau_cycles = 40
end
set lead_cycles = 120
alterparam trimming=0
alterparam sweep=0
alterparam code=$code
alterparam f0=$f0
alterparam start_dbm=$start_dbm
alterparam step_db=$step_db
alterparam levels=$levels
alterparam coarse_levels=$coarse_levels
alterparam coarse_step_db=$coarse_step_db
alterparam level_cycles=$level_cycles
alterparam lead_cycles=$lead_cycles
reset
option temp = $tcs

save v(load) v(drain) i(vvdd) i(vvdd18) v(rfin) i(vrf) v(vdd) v(vdd18)
save v(xboard.xcore.gate) v(xboard.core_drain) v(xboard.chip_src) i(v.xboard.vdrain)
save @m.xboard.xcore.xdrv.xdrvf.msky130_fd_pr__nfet_01v8[id] @m.xboard.xcore.xdrv.xdrvs.msky130_fd_pr__nfet_01v8[id]
* The stop time passes through a string of six digits, so it gets 10 ps more
* to keep the last window inside the run.
let stop = ($lead_cycles + $levels*$level_cycles)/$f0 + 10p
let tmax = 1/($f0*40)
set stop = "$&stop"
set tmax = "$&tmax"
tran $tmax $stop 0 $tmax
meas tran vdd_run avg v(vdd) from=0 to=$stop
meas tran vdd18_run avg v(vdd18) from=0 to=$stop
set wr_vecnames
wrdata power_sweep.txt v(load) v(drain) i(vvdd) i(vvdd18) v(rfin) i(vrf)
wrdata power_device.txt v(xboard.xcore.gate) v(xboard.core_drain) v(xboard.chip_src) i(v.xboard.vdrain)
let idrv = @m.xboard.xcore.xdrv.xdrvf.msky130_fd_pr__nfet_01v8[id] + @m.xboard.xcore.xdrv.xdrvs.msky130_fd_pr__nfet_01v8[id]
wrdata power_driver.txt idrv
echo f0 $f0 > power_schedule.txt
echo start_dbm $start_dbm >> power_schedule.txt
echo step_db $step_db >> power_schedule.txt
echo levels $levels >> power_schedule.txt
echo coarse_levels $coarse_levels >> power_schedule.txt
echo coarse_step_db $coarse_step_db >> power_schedule.txt
echo level_cycles $level_cycles >> power_schedule.txt
echo lead_cycles $lead_cycles >> power_schedule.txt
echo tau_cycles $tau_cycles >> power_schedule.txt
echo vdd $&vdd_run >> power_schedule.txt
echo vdd18 $&vdd18_run >> power_schedule.txt
.endc
.end
