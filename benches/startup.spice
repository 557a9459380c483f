* jiatrimpa startup: supply ramps in both orders, enable edges and a fast 1.8 V edge

.include cells/jtp_core.spice
.include benches/board.spice

* sequence
* order 0 ramps vdd18 first with en following it, so the reference must start
* with en already high. Order 1 ramps vdd first, holds en low, and raises it at
* 205 us. Both then drop en for 1 us at 240 us and for 50 us at 270 us.
* Order 2 is the fast start: vdd is up, and vdd18 rises in 10 ns at 1 us with
* en following it.
.param order=0 code=16
.param fast = {order > 1.5 ? 1 : 0}
.param t18 = {fast > 0.5 ? 1u : order*100u}
.param rise18 = {fast > 0.5 ? 10n : 100u}
.param tdd = {fast > 0.5 ? 0 : (1-order)*100u}
.param vdd0 = {fast*vdd}
.param ten = {order > 0.5 && order < 1.5 ? 205u : 0}
.param en0 = {order > 0.5 && order < 1.5 ? 0 : 1}

* supplies, DC for the operating point, ramped in the transient
vvdd vdd 0 dc {vdd} pwl(0 {vdd0} {tdd} {vdd0} {tdd+100u} {vdd})
vvdd18 vdd18 0 dc {vdd18} pwl(0 0 {t18} 0 {t18+rise18} {vdd18})

* amplifier in its application circuit, no drive
xboard vdd vdd18 0 en low t0 t1 t2 t3 t4 rfin load drain chip_vdd18 chip_vss jtp_board
rsource rfin 0 50
rload load 0 50

* trim code and enable from 1.8 V cell outputs
* The enable follows vdd18 while it is high, as a register output would. The
* sources are scaled by the board supply, because a source scaled by the bonded
* chip rails closes a loop through the bonds that stalls the time step.
b0 s0 0 v = v(vdd18) * ({floor(code/1)-2*floor(code/2)})
b1 s1 0 v = v(vdd18) * ({floor(code/2)-2*floor(code/4)})
b2 s2 0 v = v(vdd18) * ({floor(code/4)-2*floor(code/8)})
b3 s3 0 v = v(vdd18) * ({floor(code/8)-2*floor(code/16)})
b4 s4 0 v = v(vdd18) * ({floor(code/16)-2*floor(code/32)})
r0 s0 t0 1k
r1 s1 t1 1k
r2 s2 t2 1k
r3 s3 t3 1k
r4 s4 t4 1k
rlow low 0 1k
venable enl 0 dc 1 pwl(0 {en0} {ten} {en0} {ten+100p} 1 240u 1 {240u+100p} 0 241u 0 {241u+100p} 1 270u 1 {270u+100p} 0 320u 0 {320u+100p} 1)
ben ens 0 v = v(vdd18) * v(enl)
ren ens en 1k

.option method=gear

.control
set num_threads=1
set wr_vecnames

* reference and idle current at the operating point
op
let rref = @r.xboard.xcore.xref.xr1.rhead[resistance] + @r.xboard.xcore.xref.xr1.rbody[resistance]
let iref_op_ua = v(xboard.xcore.xref.nres)/rref*1e6
let iq_op_ma = -i(vvdd)*1e3
set rref = "$&rref"
echo iref_op_ua $&iref_op_ua > startup_events.txt
echo iq_op_ma $&iq_op_ma >> startup_events.txt

* Every run's largest step goes to the events file, where the analysis holds
* the trace to it. A 10 ns step gave the fast start's peak within 0.4 % of
* a 1 ns step (tt).
set slow_step = 100e-9
set fast_step = 10e-9

* both supply orders
save v(xboard.xcore.xref.nres) i(vvdd)
tran 20n 350u 0 $slow_step
let iref_ua = v(xboard.xcore.xref.nres)/$rref*1e6
let idd_ma = -i(vvdd)*1e3
wrdata startup_order0.txt iref_ua idd_ma
echo step $slow_step order0 >> startup_events.txt
echo start 100e-6 order0 >> startup_events.txt
echo stop 240e-6 order0 >> startup_events.txt
echo start 241e-6 order0 >> startup_events.txt
echo stop 270e-6 order0 >> startup_events.txt
echo start 320e-6 order0 >> startup_events.txt

alterparam order=1
reset
tran 20n 350u 0 $slow_step
let iref_ua = v(xboard.xcore.xref.nres)/$rref*1e6
let idd_ma = -i(vvdd)*1e3
wrdata startup_order1.txt iref_ua idd_ma
echo step $slow_step order1 >> startup_events.txt
echo start 205e-6 order1 >> startup_events.txt
echo stop 240e-6 order1 >> startup_events.txt
echo start 241e-6 order1 >> startup_events.txt
echo stop 270e-6 order1 >> startup_events.txt
echo start 320e-6 order1 >> startup_events.txt

* fast 1.8 V edge
alterparam order=2
reset
tran 10n 8u 0 $fast_step
let iref_ua = v(xboard.xcore.xref.nres)/$rref*1e6
let idd_ma = -i(vvdd)*1e3
wrdata startup_fast.txt iref_ua idd_ma
echo step $fast_step fast >> startup_events.txt
echo start 1e-6 fast >> startup_events.txt
.endc
.end
