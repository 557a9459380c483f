* unilateral amplifier over the sparam post script's band
* The same network as stability_amplifier.cir, swept from 100 MHz to 3 GHz in
* 100 MHz steps, so 850 MHz falls between two points. mu = 1 / |S22|.

vp1 in 0 dc 0 ac 1 portnum 1 z0 50
vp2 out 0 dc 0 ac 0 portnum 2 z0 50

rin in 0 75
gm out 0 in 0 0.1
rseries out tank 50
rtank tank 0 1k
ltank tank 0 10n
ctank tank 0 3.5p

.control
set num_threads=1
sp lin 30 100meg 3g
let Rbase = 50
wrs2p sparam.s2p
.endc
.end
