* unilateral amplifier for the stability figures
* The input is 75 ohm (S11 = 0.2) and there is no feedback (S12 = 0), so
* mu = 1 / |S22|. The output sees Z22 = 50 ohm + (1k || 10 nH || 3.5 pF), whose
* resonance near 850 MHz puts the least mu inside the sweep, and
* S21 = -1.2 gm (Z22 || 50 ohm), because the input takes 0.6 of the source.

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
sp lin 41 100meg 2.1g
let Rbase = 50
wrs2p stability_amplifier.s2p
.endc
.end
