* jiatrimpa output array, two-port Y12 and Y22 at its bias for the load-line tool
* The drawn array's extraction comes in through cells.spice, which the
* Makefile copies from the power bench's run at tt, so the capacitances hold
* the wiring. The kit is found through NGSPICE_INPUT_DIR, which must point at
* $PDK_ROOT/sky130A/libs.tech/combined, because ngspice expands no environment
* variable in .lib. Run it where a .spiceinit sets ngbehavior=hsa.
.lib sky130.lib.spice tt
.include cells.spice
.param vgs=1.01 vds=3.26

* port 1 gate, port 2 drain, source and body grounded, replica off
vgate gate 0 dc {vgs} ac 0
vsupply supply 0 dc {vds} ac 1
vdrain supply drain dc 0
vrep rep 0 0
xout drain gate rep 0 0 0 0 jtp_out

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
print i(vdrain)
* The gate source's current flows out of the gate, and vdrain's into the drain.
ac lin 1 850meg 850meg
let y12 = -i(vgate)
let y22 = i(vdrain)
let c_gd = -imag(y12) / (2*pi*frequency)
let c_db = imag(y22 + y12) / (2*pi*frequency)
print c_gd c_db
wrdata loadline_y.dat y12 y22
.endc
.end
