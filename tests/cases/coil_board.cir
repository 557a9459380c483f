* jtp_coil impedance at 850 MHz and at DC
* Each coil is fed by a 1 A source from ground, so its node voltage is its impedance.

.include ../../benches/board.spice

i1 0 a1 dc 1 ac 1
i2 0 a2 dc 1 ac 1
i3 0 a3 dc 1 ac 1
x1 a1 0 jtp_coil l=4.7n
x2 a2 0 jtp_coil l=10n
x3 a3 0 jtp_coil l=22n

* trap coil, rated at 1.7 GHz
i4 0 a4 dc 1 ac 1
x4 a4 0 jtp_coil l=18n f0=1.7e9

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

ac lin 1 850meg 850meg
let z1 = v(a1)
let z2 = v(a2)
let z3 = v(a3)
wrdata coil_ac.dat z1 z2 z3

ac lin 1 1.7g 1.7g
let z4 = v(a4)
wrdata coil_trap.dat z4

op
let r1 = v(a1)
let r2 = v(a2)
let r3 = v(a3)
let r4 = v(a4)
wrdata coil_dc.dat r1 r2 r3 r4
.endc
.end
