* jiatrimpa model blocks: bias point, small-signal responses at DC and harmonics, output noise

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

* 50 ohm source of unit open-circuit voltage
vdrive drive 0 dc 0 ac 1
xsource drive rfin jtp_source
xload load 0 jtp_load

* test currents beside the driver's, the array's, the replica's and the driver's bias diode's channels
idriver xboard.xcore.xdrv.d1 chip_vss dc 0 ac 0
iarray xboard.core_drain xboard.chip_src dc 0 ac 0
ireplica xboard.xcore.rep xboard.chip_src dc 0 ac 0
idiode xboard.xcore.ibias chip_vss dc 0 ac 0

* test currents from the driver's and the array's gates, for their charges
igdriver xboard.xcore.xdrv.g1 chip_vss dc 0 ac 0
igarray xboard.xcore.gate xboard.chip_src dc 0 ac 0

* test current into the load, for other loads than 50 ohm
iload 0 load dc 0 ac 0

.control
set num_threads=1
set wr_vecnames
set wr_singlescale

* bias point
op
let supply = v(vdd)
let supply18 = v(vdd18)
let driver_gate = v(xboard.xcore.xdrv.g1)
let driver_drain = v(xboard.xcore.xdrv.d1)
let chip_ground = v(chip_vss)
let gate = v(xboard.xcore.gate)
let src = v(xboard.chip_src)
let drain = v(xboard.core_drain)
let replica = v(xboard.xcore.rep)
let diode = v(xboard.xcore.ibias)
echo vdd $&supply > model_op.txt
echo vdd18 $&supply18 >> model_op.txt
echo driver_gate $&driver_gate >> model_op.txt
echo driver_drain $&driver_drain >> model_op.txt
echo vss $&chip_ground >> model_op.txt
echo gate $&gate >> model_op.txt
echo src $&src >> model_op.txt
echo drain $&drain >> model_op.txt
echo rep $&replica >> model_op.txt
echo ibias $&diode >> model_op.txt
let supply_current = -i(vvdd)
let supply18_current = -i(vvdd18)
echo supply_current $&supply_current >> model_op.txt
echo supply18_current $&supply18_current >> model_op.txt

* output noise at f0
noise v(load) vdrive lin 1 {{f0}} {{f0}}
setplot noise1
wrdata model_noise.txt onoise_spectrum

* responses to the source and to each test current, near DC and at f0, 2 f0 and 3 f0
* One linear sweep from 100 Hz in steps of f0 takes both, because every ac
* analysis solves the bias point again. The harmonics are then 100 Hz high.
alter @vdrive[acmag] = 1
alter @idriver[acmag] = 0
alter @iarray[acmag] = 0
alter @ireplica[acmag] = 0
alter @idiode[acmag] = 0
alter @igdriver[acmag] = 0
alter @igarray[acmag] = 0
alter @iload[acmag] = 0
ac lin {{points}} {{near_dc}} {{top}}
wrdata model_ac_source.txt v(xboard.xcore.xdrv.g1) v(xboard.xcore.xdrv.d1) v(chip_vss) v(xboard.xcore.gate) v(xboard.chip_src) v(xboard.core_drain) v(xboard.xcore.rep) v(load) v(rfin) v(drain) v(xboard.xcore.ibias)

alter @vdrive[acmag] = 0
alter @idriver[acmag] = 1
alter @iarray[acmag] = 0
alter @ireplica[acmag] = 0
alter @idiode[acmag] = 0
alter @igdriver[acmag] = 0
alter @igarray[acmag] = 0
alter @iload[acmag] = 0
ac lin {{points}} {{near_dc}} {{top}}
wrdata model_ac_driver.txt v(xboard.xcore.xdrv.g1) v(xboard.xcore.xdrv.d1) v(chip_vss) v(xboard.xcore.gate) v(xboard.chip_src) v(xboard.core_drain) v(xboard.xcore.rep) v(load) v(rfin) v(drain) v(xboard.xcore.ibias)

alter @vdrive[acmag] = 0
alter @idriver[acmag] = 0
alter @iarray[acmag] = 1
alter @ireplica[acmag] = 0
alter @idiode[acmag] = 0
alter @igdriver[acmag] = 0
alter @igarray[acmag] = 0
alter @iload[acmag] = 0
ac lin {{points}} {{near_dc}} {{top}}
wrdata model_ac_array.txt v(xboard.xcore.xdrv.g1) v(xboard.xcore.xdrv.d1) v(chip_vss) v(xboard.xcore.gate) v(xboard.chip_src) v(xboard.core_drain) v(xboard.xcore.rep) v(load) v(rfin) v(drain) v(xboard.xcore.ibias)

alter @vdrive[acmag] = 0
alter @idriver[acmag] = 0
alter @iarray[acmag] = 0
alter @ireplica[acmag] = 1
alter @idiode[acmag] = 0
alter @igdriver[acmag] = 0
alter @igarray[acmag] = 0
alter @iload[acmag] = 0
ac lin {{points}} {{near_dc}} {{top}}
wrdata model_ac_replica.txt v(xboard.xcore.xdrv.g1) v(xboard.xcore.xdrv.d1) v(chip_vss) v(xboard.xcore.gate) v(xboard.chip_src) v(xboard.core_drain) v(xboard.xcore.rep) v(load) v(rfin) v(drain) v(xboard.xcore.ibias)

alter @vdrive[acmag] = 0
alter @idriver[acmag] = 0
alter @iarray[acmag] = 0
alter @ireplica[acmag] = 0
alter @idiode[acmag] = 1
alter @igdriver[acmag] = 0
alter @igarray[acmag] = 0
alter @iload[acmag] = 0
ac lin {{points}} {{near_dc}} {{top}}
wrdata model_ac_bias.txt v(xboard.xcore.xdrv.g1) v(xboard.xcore.xdrv.d1) v(chip_vss) v(xboard.xcore.gate) v(xboard.chip_src) v(xboard.core_drain) v(xboard.xcore.rep) v(load) v(rfin) v(drain) v(xboard.xcore.ibias)

alter @vdrive[acmag] = 0
alter @idriver[acmag] = 0
alter @iarray[acmag] = 0
alter @ireplica[acmag] = 0
alter @idiode[acmag] = 0
alter @igdriver[acmag] = 1
alter @igarray[acmag] = 0
alter @iload[acmag] = 0
ac lin {{points}} {{near_dc}} {{top}}
wrdata model_ac_driver_gate.txt v(xboard.xcore.xdrv.g1) v(xboard.xcore.xdrv.d1) v(chip_vss) v(xboard.xcore.gate) v(xboard.chip_src) v(xboard.core_drain) v(xboard.xcore.rep) v(load) v(rfin) v(drain) v(xboard.xcore.ibias)

alter @vdrive[acmag] = 0
alter @idriver[acmag] = 0
alter @iarray[acmag] = 0
alter @ireplica[acmag] = 0
alter @idiode[acmag] = 0
alter @igdriver[acmag] = 0
alter @igarray[acmag] = 1
alter @iload[acmag] = 0
ac lin {{points}} {{near_dc}} {{top}}
wrdata model_ac_array_gate.txt v(xboard.xcore.xdrv.g1) v(xboard.xcore.xdrv.d1) v(chip_vss) v(xboard.xcore.gate) v(xboard.chip_src) v(xboard.core_drain) v(xboard.xcore.rep) v(load) v(rfin) v(drain) v(xboard.xcore.ibias)

alter @vdrive[acmag] = 0
alter @idriver[acmag] = 0
alter @iarray[acmag] = 0
alter @ireplica[acmag] = 0
alter @idiode[acmag] = 0
alter @igdriver[acmag] = 0
alter @igarray[acmag] = 0
alter @iload[acmag] = 1
ac lin {{points}} {{near_dc}} {{top}}
wrdata model_ac_load.txt v(xboard.xcore.xdrv.g1) v(xboard.xcore.xdrv.d1) v(chip_vss) v(xboard.xcore.gate) v(xboard.chip_src) v(xboard.core_drain) v(xboard.xcore.rep) v(load) v(rfin) v(drain) v(xboard.xcore.ibias)

.endc
.end
