* jiatrimpa sparam: trim at 27 C, then S-parameters at the corner

.include cells/jtp_core.spice
.include benches/board.spice
.include benches/trim_drive.spice
.include benches/trim_target.spice

* trim point
.param trimming=1 sweep=1 code=16 tstep=250n

* setting, 1 for the low setting
.param low=0

* supplies
* During the trim the rails sit at 3.3 V and 1.8 V whatever the corner.
vvdd vdd 0 {trimming*3.3 + (1-trimming)*vdd}
vvdd18 vdd18 0 {trimming*1.8 + (1-trimming)*vdd18}

* temperature probe
btemp tn 0 v = temper
rtemp tn 0 1k

* amplifier in its application circuit
xboard vdd vdd18 0 en low t0 t1 t2 t3 t4 rfin out drain chip_vdd18 chip_vss jtp_board
xtrim vdd18 0 t0 t1 t2 t3 t4 jtp_trim_drive code={code} sweep={sweep} tstep={tstep}

* setting, from the board's 1.8 V like the trim pins, the high setting during
* the trim
blow lows 0 v = v(vdd18) * ({(1-trimming)*low})
rlow lows low 1k
ven ens chip_vss {trimming*1.8 + (1-trimming)*vdd18}
ren ens en 1k

* ports
* The board's source and load are the ports' own 50 ohm. Port 1 is DC-coupled
* at 0 V, as the source is on the board.
v1 rfin 0 dc 0 ac 1 portnum 1 z0 50
v2 out 0 dc 0 ac 1 portnum 2 z0 50

.control
set num_threads=1
option method=gear

* corner temperature, kept for after the trim
op
let tc = v(tn)
set tcs = "$&tc"
let iq_op = v(iq_target)
set iq_target = "$&iq_op"

* trim at 27 C, every code
option temp=27
save i(vvdd)
tran 2n 9.2u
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

* back to the corner
alterparam trimming=0
alterparam sweep=0
alterparam code=$code
reset
option temp = $tcs

* trimmed idle current from a transient
tran 2n 6u
meas tran iq_tran avg i(vvdd) from=5u to=6u
let iq_tran_ma = -iq_tran*1e3
print iq_tran_ma
set iq_tran_ma = "$&iq_tran_ma"

* operating point check
* A bias stuck at zero current still gives a mu, so the run is void when the
* operating point's Iq is more than 2 % from the transient's.
op
let iq_op_ma = -i(vvdd)*1e3
let iq_match_pct = 100*abs(iq_op_ma/$iq_tran_ma - 1)
print iq_op_ma iq_match_pct
let iref_ua = v(xboard.xcore.xref.nres)/@r.xboard.xcore.xref.xr1.rbody[resistance]*1e6
print iref_ua
if iq_match_pct > 2
  echo "operating point differs from the trimmed transient, no S-parameters written"
else
  sp lin 291 100meg 3g
  let Rbase = 50
  wrs2p sparam.s2p
end
.endc
.end
