# Design failures

Each note gives what failed, its cause and the fix. Figures name the run that
gave them.

## Output current follows the drain supply

The array drawn at L = 0.5 um moved from 3.755 to 4.255 mA between 3.0 and
3.6 V of drain supply at a fixed gate (one operating point per supply, tt,
27 C), which alone is about 6 % of the 8 % trim budget. The replica fingers
sit at V_DS = V_GS and can't see it. Drain-induced barrier lowering falls
fast with length: 3.2 % at L = 0.6, 1.9 % at 0.7 and 0.5 % at 1.0, with gm
at 4 mA going from 40.7 to 33 and 30 mS. We took L = 0.6 um for the output
and replica fingers, which keeps gm/ID near 8 and the gate load near 1 pF.

## Channel load was inductive

The first network set its shunt capacitance against the core's small-signal
output capacitance at the drain pin, 0.55 pF (AC run of jtp_core at tt). About
0.25 pF of that is the array's own gm acting on the gate voltage that C_gd
couples back, which belongs to the channel current and is no load. The
channel therefore saw an inductive load. The internal load-line of the power
bench at saturation stayed an open loop 0.39 of the peak current wide (0.65
at the terminal), P1dB was 6.16 dBm and the second harmonic 25.7 dB down. With
the shunt set against C_gd, C_db and the wiring alone (1.19 pF in place of
0.94 pF) the internal loop closes to 0.16, P1dB rises to 6.47 dBm and the
second harmonic falls to 30.2 dB down (power bench at tt, `make loadline`).
1.26 pF opened the loop again (0.21).

## Replica ratio is not the finger ratio

With 128 output fingers and 4 replica fingers the ratio should be 32, but at
code 16 the array drew 3.58 mA from 78.5 uA of replica current, a ratio of
45.7 (operating point at tt, 27 C). The replica sits near 1 V of V_DS and the
array at 3.3 V. The reference's sink to the DAC went from 16 to 18 fingers
(11.5 uA), so code 16 gives 3.96 mA (trim search at tt).

## Reference line sensitivity

The weak-inversion core of the first cut moved about 4.5 % from 1.62 to
1.98 V (DC sweep of jtp_ref alone at tt), and at a fixed code Iq moved 10.4 %
over the 1.8 V rail at tt and 13.8 % at ss, -40 C (operating points of
jtp_core at code 16 over the nine supply pairs). The trim bench gave
iq_err_pct = 8.47 % at tt on the nominal part. Lengthening devices did not
fix it:

| Change (DC sweep at tt) | Current change, 1.62 to 1.98 V |
|---|---|
| first cut, all L = 2 um | 9.5 % |
| pair L = 6 um | 7.9 % |
| PMOS mirror L = 6 um | 10.3 % |
| output sink L = 6 um | 6.6 % |

The rest came from the mirror's unequal V_DS and the DAC diode's load on the
output sink. The core is now cascoded on both sides, with LVT PMOS for
headroom, and the DAC units are fingers of the reference's own PMOS mirror
with a cascode each, so no sink and second diode sit between them. The first
cascoded version still moved 5.1 % at tt, because its LVT 4/2 mirror fingers
sat in triode (V_dsat 0.22 V with 0.15 V across them) and its 5/0.5 cascodes
had a gain of about 20. Fingers of 8/1 with 0.21 V across them and 5/1
cascodes bring the 1.8 V rail's share to 0.48 to 0.88 % over tt, ss and ff
at -40, 27 and 85 C (the same operating points). The trim bench's
iq_vdd18_pct is 0.60 % on the nominal part at tt.

## Supply bond resonates near the carrier

The 1 nH bond of the 1.8 V rail and the driver's 40 pF bypass resonate near
800 MHz. Under rated drive the chip's 1.8 V rail carries 64 mV of 850 MHz,
and the reference's resistor node 21 mV on 72 mV, which raises the reference
current by about 2 % (whole bench at tt, Fourier of the last 10 cycles). The
output power settles within the bench's window, so the figures stand, but
the reference needs its own RC-filtered supply and the bypass a damping
resistor. This is open for the corner work.

## Rail-scaled sources stall the time step

The first whole-circuit run stopped with "timestep too small" at the first
register latch. The register outputs and the host's drivers were behavioural
sources scaled by the bonded chip rails, which closes a loop through the bond
inductance. The register now drives its pins through two-inverter buffers of
the kit's devices on the chip rails, and the host and the trim sources are
scaled by the board supply.

## Parameter expressions in behavioural sources

`{1-trimming} * x` in a B-source became `1-trimming*x`, because ngspice pastes
the expression text without parentheses. The drive then sat at 1 V during the
trim. Every parameter expression inside a B-source is now wrapped in
parentheses.

## Unconnected bias ports

The first netlists left jtp_dac's iref port and jtp_drv's ibias port
unconnected to the devices that should carry them, because the internal node
names differed from the port names. The operating point of jtp_core showed no
DAC current and the driver off. The nodes were renamed to the ports.

## Early gain compression of the output stage

The output stage's gain falls 0.5 dB by 0.16 V of gate swing and 1.2 V of
drain swing, far from the knee, while the driver's gain holds within 0.1 dB
up to 0.3 V (Fourier of the gate, drain and load nodes per level of the power
bench at tt). The array's transconductance flattens above Iq. P1dB is
therefore only 0.47 dB inside its limit at tt and misses at ss_hot (5.26 dBm
before the network change above). This is open for the corner work.

## Array size and bias point

The drive sweep against Iq and array size chose 160 fingers of 5/0.6 um at
7 mA. The figures below are P1dB in dBm at tt and ss_hot from the power bench
on scratch copies of the schematic with the array and the trim target edited,
before the drain-supply compensation and the harmonic trap. Those copies were
not kept. `make drive-sweep` repeats the Iq axis on the design as it stands.

| Fingers, L | 3 mA | 4 mA | 5 mA | 6 mA | 7 mA |
|---|---|---|---|---|---|
| 128, 0.6 um | 6.05 / 4.62 | 6.47 / 5.48 | 7.29 / 6.35 | 8.03 / 7.01 | |
| 160, 0.6 um | | 7.05 / 5.87 | 7.69 / 6.60 | 8.28 / 7.26 | 8.82 / 7.73 |
| 192, 0.6 um | | | 7.83 / 6.74 | 8.45 / 7.32 | 8.93 / 7.77 |
| 160, 0.8 um | | 6.42 / 5.44 | 7.26 / 6.27 | | |
| 192, 0.8 um | | | | 8.00 / 6.93 | |

`make drive-sweep` then ran the power bench on the finished design (drawn
array, cascoded bias, harmonic trap) with the trim target at 5 to 9 mA, at
tt, ss_hot and ss_cold. The 1 dB points in dBm, with drain efficiency at
saturation and supply power at tt beside them:

| Trim target | tt | ss_hot | ss_cold | Efficiency at ss_hot | Supply power at tt |
|---|---|---|---|---|---|
| 5 mA | 7.10 | 6.34 | 5.96 | 37.3 % | 49.5 mW |
| 6 mA | 7.79 | 6.98 | 6.67 | 36.5 % | 51.6 mW |
| 7 mA | 8.28 | 7.40 | 7.21 | 35.5 % | 53.4 mW |
| 8 mA | 8.70 | 7.72 | 7.72 | 34.3 % | 55.2 mW |
| 9 mA | 9.11 | 7.85 | 7.95 | 33.6 % | 57.4 mW |

7 mA is the lowest target that keeps 7 dBm at every corner. At 8 mA the
nominal ss part already trims to code 28, and at 9 mA to code 31, so the
mismatch spread would run off the end of the DAC. The 5 mA row misses the
specification's 6 dBm at ss_cold, and that run is kept in the record as it
came out.

More current helps more than more fingers, because the compression is the
device's own gm3 past its zero and not the knee. 192 fingers gained 0.1 dB
over 160 at the cost of gate load, and longer fingers lost about 0.8 dB at
the same current. Fingers of L = 1 um (224 at 7 mA) gave 8.32 / 6.53 dBm and
about 18 dB of gain, and several of their tt sweeps did not settle.

## Cold corner loses P1dB

The reference is PTAT, so a part trimmed at 27 C runs about 25 % below its
target at -40 C. At a 6 mA target ss_cold gave 6.84 dBm, against 7.78 dBm
when the same part was trimmed at -40 C (power bench at ss_cold, scratch
copies). The target moved to 7 mA, which gave 7.42 dBm at ss_cold and keeps
supply power at 53 mW at tt. With the drawn array and the harmonic trap, but
still the first-cut reference, ss_cold fell to 6.61 dBm, and a heavier channel
load (about 280 ohm) gave 6.62 dBm, so the board was not the lever. With the
cascoded reference Iq at a fixed code falls about 20 % from 27 to -40 C
(operating points of jtp_core at code 16, tt and ss), against about 25 %
before, and the same run gives 7.21 dBm at ss_cold (`make drive-sweep`,
7 mA).

## ss_cold power sweep did not settle

At ss_cold levels 22 to 24 still moved 0.052 to 0.055 dB between the two
windows. The driver's drain drops about 15 mV of DC at each 1 dB rise of the
drive, and the 10 pF coupling capacitor copies the step onto the output gate,
which then recovers through the feed resistor. With 1.6 kohm the gate still
lagged by 3 mV after 40 cycles. The feed went to 0.9 kohm with 10 pF of
bypass at the replica node (12 ns, 10 cycles), and the sweep settles at
every corner with the settling test unchanged.

## Drain-supply compensation

The replica fingers sit at V_DS = V_GS, so the array's DIBL moved Iq by 6 %
from 3.0 to 3.6 V of drain supply at L = 0.6 um. Three ways of giving the
gate a negative slope against the drain rail were tried on operating points
of jtp_core at code 16 (scratch decks, not kept):

| Attempt | Result |
|---|---|
| current from the drain pin steered through the enable switch into the replica | 1.6 mV/V at the gate, limited by the switch, about a quarter of what is needed |
| the same current into the replica node | the feed and the replica diode divide it badly, -5 % (over-compensated) |
| resistor from the drain pin into a thick-oxide 1:1 mirror that sinks out of the gate node | 13 mV/V, -1.1 % to +1.1 % over 3.0 to 3.6 V at tt, ss and ff, -40, 27 and 85 C |

The last one is in jtp_rep. Its mirror and both enable switches are thick
oxide because the diode node rises to the drain supply when en is low.

## Whole bench outgrew its time limit

With the drawn array the whole bench's transient took 8 min 20 s at tt
(ngspice run by hand on the deck of a `signoff sim` run, with other runs on
the machine), against under 170 s on the schematic, because extraction gives
160 separate finger instances in place of one device with nf = 160. The run
hit its own 170 s limit and gave no figure. Our ngspice calls now have no
wall-clock limit, because one in seconds voids runs on a loaded machine, and
signoff's limit of 30 minutes a run ends a hung run.

## Channel load turned capacitive with the drawn array

The extracted array has C_gd 292 fF and C_db 219 fF at Iq (AC run of the
extracted jtp_out at tt, V_GS 1.01 V), against the 0.31 pF that the network
was tuned for. With cshunt at 1.13 pF the channel saw 243 - j60 ohm and the
internal load-line opened to 0.37 of the peak current (power bench at tt,
channel current from the fundamental phasors with those capacitances
removed). With the second-harmonic trap and cshunt at 0.29 pF it sees
256 - j2 ohm and the loop closes to 0.20.

## Harmonic trap against the drain capacitance

The trap and the drain's shunt capacitance form a second resonance between
2 f0 and 3 f0 (estimate from a network model). A 15 nH trap with 0.584 pF
put it at 2.4 GHz and gave a 6.89 V drain peak at ff_cold with H2 41.1 dB
down. 18 nH with 0.487 pF puts it at 2.24 GHz and gave 6.81 V with H2 39.4 dB
down (power bench at ff_cold). The board takes 18 nH.

## Reference unsettled when the drive started

The first iref_drive_pct read about -11 %, because the reference still
overshot from its enable (117 mV across its resistor at 2.3 us, against
70.8 mV settled, with a 0.26 us time constant) when the drive started at
2.6 us. The drive now starts at 3.9 us and the analysis fails when the quiet
window still moves by more than 0.1 % over 16 cycles. Long quiet time steps,
under 4 points a cycle, also broke a Fourier mean, so the reference current
is a time-weighted mean.

## S11 of exactly zero

The sparam test decks had a 50 ohm input, so S11 was zero and its dB value
-inf. They now use 75 ohm (S11 = 0.2), and an |S11| of exactly zero raises an
error rather than printing -inf.

## d_cosim path case

ngspice lowercases the d_cosim path, so a copy of the project under a path
with capitals fails to load the register in the whole bench. Keep project
copies on lowercase paths.

## CI over its half-hour budget

CI on a clean clone took 2009 s when the corner work landed. The whole bench
was the longest single run, and with eight runs sharing the machine it took
well over twice its time alone. Four benches carried more time points than
their figures need. The whole bench drove the amplifier for 1.8 us, although
the output has settled to 0.0001 dB 0.3 us after the drive starts, and its
quiet stretch ran at the 0.5 ns print step. The trim search and grid held
their steps to 2 ns and 5 ns, and the startup bench to 20 ns over 350 us.

The whole bench is now judged at 4.2 us, the disabling word follows at once
and the run stops at 5.2 us, with quiet steps of up to 5 ns. The trim search
and grid allow 10 ns and 20 ns steps, the trim at the start of the power bench
10 ns, and the startup bench 100 ns. At tt the figures held to their printed
digits, except the startup time (0.5162 to 0.5166 us), the search Iq (under
0.002 %) and the supply-current peak at the disable edge (14.72 to 14.62 mA,
now taken at 4.85 us in place of 5.35 us). Alone, the tt runs fell from 17 s to 9 s (search),
14.4 s to 8.6 s (grid), 95 s to 35 s (startup), and 104 s to 82 s for the
whole deck run to 4.3 us (ngspice by hand on the decks of earlier `signoff
sim` runs). The whole bench at tt now takes 285 s and the power bench 243 s
(`signoff sim ... --corner tt`, three runs at a time).

## Model's 1 dB point

The model must give the 1 dB compression point within 1 dB of the
transistors at every corner. Four forms were tried, each against the
transistor sweep of its own bench run (`signoff sim signoff/jiatrimpa.toml
model`, extracted jtp_out).

1. Tuned load. One channel, the array's DC table, a sinusoidal gate swing
   from the small-signal gain, the drain load and network loss from an AC run,
   harmonics shorted. At tt it gave 9.56 dBm against 8.28 dBm (1.28 dB). Fed
   the gate, source and drain voltages of the power bench at tt, harmonics
   included, the same table gives the channel current within 2 %, and with the
   fundamentals alone it is up to 4.5 % high at -8 dBm. The miss is the
   carrier's harmonics at the gate (13 % second harmonic at -12 dBm, from the
   square-law driver), not the table.
2. Harmonic solution of two channels. The driver's and the array's channels
   from their DC tables, in the small-signal responses of the whole amplifier
   at DC, f0, 2 f0 and 3 f0 (test currents beside each channel). The node
   voltages follow the power bench within 0.5 % at f0, and the second harmonic
   at the gate within 11 %. Error: tt 0.27, ss_hot 0.66, ss_cold 0.66,
   ff_cold 1.70 dB (model against the power bench of the corner work). Five
   harmonics in place of three moved ff_cold by 0.01 dB.
3. The replica as a third channel. The replica fingers are diode-connected on
   the array's source pin, so the carrier on that pin (0.19 V at -12 dBm,
   ff_cold) is rectified in them and pulls the gate bias down. The model now
   gives -2.1 mV of V_GS shift at -12 dBm against -3.4 mV in the power bench.
   Error: tt 0.25, ss_hot 0.70, ff_cold 1.66 dB (model bench, all four
   corners in one `signoff sim` run; ss_cold gave no figure there because the
   first check level followed a 20 dB step within 60 cycles, since lengthened
   to 80).

At ff_cold the gain falls slowly, 0.2 dB of compression every dB of drive
near the 1 dB point, so 0.2 dB of missing compression moves the 1 dB point by
more than 1 dB. The array's gate charge, from a C-V sweep of the extracted
array, moved ff_cold by 0.005 dB, because C_gg is flat within 3 % over the
swing at P1dB, and was not kept.

4. Smooth tables. The model's gain at ff_cold rose by 0.18 dB from -40 to
   -33 dBm, where the transistors' is flat. The tables were read bilinearly
   on 20 mV steps, whose slope jumps at every grid line, and the harmonic
   solution took the jumps for expansion, so compression was counted from
   too low a gain. With a bicubic spline through the same tables the model
   gives tt 0.57, ss_hot 0.40, ss_cold 0.72 and ff_cold 0.66 dB (the block
   files of the clean-clone CI run, read again offline). A square law on
   20 mV steps now holds its gain within 0.01 dB up to 30 mV of swing, where
   the bilinear table gave 0.13 dB (tests/test_model.py). The model bench
   at all four corners (`signoff sim`) then gave tt 0.57, ss_hot 0.40,
   ss_cold 0.71 and ff_cold 0.67 dB, and the row is met.

The transistor side carries its own error. With gear integration at 40 steps
a cycle, as in the power bench and the model's check, the ff_cold check gave
P1dB 7.72 dBm and a small-signal gain of 22.01 dB. At 100 steps a cycle it
gives 7.92 dBm and 22.12 dB, and with trapezoidal integration at 40 steps
7.90 dBm (ngspice on the check deck of the CI run). The power bench's P1dB is
therefore about 0.2 dB low at ff_cold, on the safe side of its limit.

## Model's 1 dB point above the transistors'

The design review's finding G4 was that the model's 1 dB point lay above the
transistors' at every corner of CI (0.40 to 0.71 dB), never below, which
points at a missing mechanism rather than scatter. We took each candidate in
turn at tt and at ff_cold, where the error was largest, and measured its
share as the move of the output 1 dB point (model minus transistors, dB).

| Mechanism | tt high | ff_cold high | tt low | ff_cold low |
|---|---|---|---|---|
| error before, gear check, no body effect | +0.60 | +0.71 | | |
| check by trapezoidal integration at 40 steps a cycle | -0.08 | -0.18 | | |
| error, trapezoidal check, no body effect | +0.51 | +0.53 | +0.84 | +1.11 |
| body effect of the array and replica fingers | -0.26 | -0.38 | -0.43 | -0.69 |
| rectification in the driver's bias diode | -0.03 | +0.00 | -0.09 | -0.13 |
| driver's charges | +0.00 | +0.02 | -0.10 | +0.01 |
| array's charges, drain junction included | -0.03 | -0.03 | -0.01 | -0.01 |
| five harmonics in place of three | -0.02 | -0.03 | -0.10 | -0.12 |
| error now | +0.18 | +0.12 | +0.13 | +0.17 |
| not taken: check at 80 steps a cycle | -0.02 | -0.04 | | |
| not taken: array table on a 4 times finer grid | | | -0.00 | |

The first row is the model of commit b2f90a6 read again without its body
coefficients, against ngspice on its own check deck with gear integration.
The check rows are ngspice on the check decks of the same runs. The other
rows are `signoff sim signoff/jiatrimpa.toml model` at the corner, one
commit each (b2f90a6 in the high setting and b4857c0 in the low one, then
a18523b, 2d0e5e1 and c5ff1a9), with the body coefficients and the charges
taken out again offline to split them. The low setting has no gear rows
because its first check level had not settled at commit b2f90a6 (see below). In the low
setting the last run can differ from the sum of the shares by a few
hundredths, because the check levels move with the model's 1 dB point.

The body effect is the largest share. The array's and replica's sources sit
on the source pin, 0.5 nH above the chip's ground, which carries their body,
so the carrier on that pin moves their thresholds. With v_bs read through the
g_mb / g_m of each device at its bias the model compresses earlier.

Comparing every node of the model's harmonic solution with the transistors'
Fourier components at each check level showed two more. The driver's gate
sat 0.6 mV (high setting, -9 dBm) to 2.2 mV (low setting, -3 dBm) lower in
the transistors, where the model's gate held its bias. The input
termination returns the carrier to ibias, and the bias diode there
rectifies it. The diode is now a fourth channel with its own DC sweep and
test current, like the replica, and the model's driver gate follows the
transistors' within 0.1 mV. In the low setting the driver's drain swings
down to about 0.4 V, so the driver enters triode at the top of each cycle
and its gate-drain charge jumps. The driver and the array now carry their
gate and drain charges from the same DC sweeps as their currents (BSIM4's
qg and qd, with the drain junction integrated from capbd). The charge
beyond its linear part at the bias is drawn at each harmonic as j n w0 Q,
the gate's through a new test current from each gate to its source.

The harmonics above the third carry a share of their own in the low
setting, where the array runs nearer class B. With four or five the damped
iteration of the harmonic solution first did not settle past about 2 dB of
compression, because its step, once halved, never grew back. The step now
grows by 5 % after every iteration that shrinks the miss, which gives the
same figures with three harmonics to five decimals in a third of the time
(low setting, tt),
and the model keeps five.

What remains is one sign still. Trapezoidal integration at 40 steps a cycle
is 0.02 dB (tt) to 0.04 dB (ff_cold) low against 80 steps, and doubling the
steps would double the check, so that share stays in the figures. The array
table on a grid 4 times finer in both voltages moved the low setting at tt
by 0.005 dB.

The model bench with the fixes gives:

| Corner | high: model / transistors, dBm | error, dB | low: model / transistors, dBm | error, dB |
|---|---|---|---|---|
| tt | 8.485 / 8.307 | 0.178 | 6.836 / 6.708 | 0.128 |
| ss_hot | 7.549 / 7.384 | 0.165 | 3.049 / 2.905 | 0.143 |
| ss_cold | 7.363 / 7.154 | 0.209 | 6.608 / 6.425 | 0.183 |
| ff_cold | 7.948 / 7.829 | 0.119 | 6.766 / 6.593 | 0.173 |

(`signoff sim signoff/jiatrimpa.toml model --corner C --at low=S`, commit
c5ff1a9, one run a corner and setting.)

### Low setting's first check level

In the low setting the first check level follows a 20 dB step from the
reference, and the gate bias recovers with a time constant of about 14
cycles at tt. After 80 cycles the output still moved 0.09 dB between the
bench's two windows, and the bench stopped at tt. That level is now held
120 cycles. The reference level settles to 0.001 dB within 60 cycles in
both settings, so the lead before it went from 120 to 20 cycles, and the
check is 540 cycles in place of 600. At tt in the high setting the
transistors' 1 dB point moved by 0.001 dB.

### CPU time

The check on transistors takes about two thirds of the bench. It now has
21612 time points in place of 24012. The AC runs take both bands in one
sweep, so the block deck solves its bias point 8 times for 8 excitations in
place of 10 times for 5. The model's sweep takes 1 dB steps below -20 dBm,
and with the damping that grows back the model's sweep takes 2.4 s (high)
and 3.0 s (low) at tt in place of 3.1 s and 3.6 s, though it now has four
channels, charges and five harmonics. The trapezoidal check at 30 steps a
cycle would have saved a quarter of the transient but moved the transistors' 1 dB point by 0.02 dB
(tt) to 0.04 dB (ff_cold) further from the converged one, so it was not
taken. The low setting still runs its own trim search (about 9 s), because
each setting is a separate bench run.

Per run the bench took 90 to 126 CPU seconds at commit c5ff1a9 against 92 to
103 s at commit b2f90a6 (`/usr/bin/time` around `signoff sim`, user and
system time). These figures came from a machine shared with other jobs,
where the unchanged trim search alone took 8.4 s to 13.3 s, so they do not
resolve the 10 % that the check saves.

## Load-line deck held the first array

`make loadline` still took C_gd and C_db from a two-port deck of the first
cut's array (128 fingers at 0.97 V), and gave an internal loop of 0.43 of the
peak current at tt. The deck now includes the extracted jtp_out from the power
bench's run and biases it at 1.01 V and 3.26 V. With C_gd 0.293 pF and C_db
0.230 pF the internal loop closes to 0.19, against 0.71 for the terminal
current (`make loadline`, tt).

## Low setting: how the current comes down

The low setting had to give 0 dBm at 1 dB compression for at most 20 mW from
both rails, against about 42 mW that the high setting burns at 0 dBm out.
Two ways were weighed, by hand from the procedure's figures for the built
array (`make procedure`: 3.65 pF of gate with Miller at 7 mA) and the power
bench's high-setting run at tt; the second was not simulated.

1. Scale the array's Iq through the replica ratio, output fingers and
   network untouched (built). 16 more replica fingers beside the 4, switched
   in their sources, take the replica from N = 40 to N = 8, so the same DAC
   current sets a fifth of the current density and the trim target becomes
   1.57 mA. One trim search and one network serve both settings. The cost is
   the gate: all 160 fingers stay on it, so the driver still sees about
   3.5 pF and 0 dBm out needs 3.1 to 3.4 mA of its peak current at every
   corner (power bench, low setting).
2. Hold part of the output fingers off (the alternative the plan names).
   With 40 of 160 fingers on, Iq and the gate capacitance both fall by four
   with the replica ratio unchanged, and the driver's current could fall
   with them. But the fingers held off need a gate node of their own, held
   at ground in the low setting and coupled to the driver in the high one.
   A grounded gate behind its coupling capacitor would load the driver's
   drain with that capacitor, so the coupling needs a series switch in the
   RF path of the high setting, whose resistance and junctions cost the high
   setting gain and P1dB that it has little of to spare (0.3 dB against its
   README table). jtp_out would also need a second gate net through its
   common centroid. It was not taken.

## Second feed for the low replica group

The first cut fed the 16 low replica fingers through a second feed
resistor, switched with them, so that the rep node's time constant held in
both settings. It raised the low Iq by 8 % at the same code and put 3.7 % of
the low Iq on the 3.3 V rail (trim bench, tt); its cause was not traced
further. Both groups now share the one feed,
and the low Iq's share of the 3.3 V rail came to about 2 % (trim bench at
tt and ff_cold with 4 + 16 fingers).

## Low setting pin in the trim search

The trim search first drove the low pin from a source scaled by the chip's
1.8 V rail, like the register's outputs, and ngspice stalled on the time
step at the search's step from code 15 to 16. This is the loop through the
bond inductance of "Rail-scaled sources stall the time step". The search
holds the low pin at the chip's ground through 1 kohm, the trim grid drives
it from a source on the chip ground, and the power and sparam benches scale
it by the board's 1.8 V supply.

## Low driver: the supply row against the signal share

Two rows pull the low setting's driver current apart: low_supply_power wants
it small at tt, and low_driver_share (L1: at most 60 % of the bias as peak
signal current at 0 dBm out) wants it large at the corner with the least
gain. Each driver finger costs about 0.22 mW at tt. The signal current is
3.1 to 3.4 mA at every corner, so the row can only be held by a driver
current that stays put over process.

1. A bias flat over temperature (26 PTAT and 34 CTAT fingers in jtp_ref),
   fixed part of 46 and 48 fingers: 61.0 % and 58.9 % of the bias as signal
   at ss_cold (power bench, drawn array).
2. 47 fingers (clean-clone CI of the commit that sized it): 20.02 mW at tt,
   just over the row, and 65.1 % at ss_hot, 59.9 % at ss_cold, 42.4 % at
   ff_cold. The flat bias follows the resistor corner, and the driver's
   current moved by -15 % at ss_hot and +27 % at ff_cold at code 16 (bias
   bench).
3. The low bias scaled by the trim code as the DAC scales I_u,
   (24 + code) / 40 of 60 fingers, because the code that trims Iq (16 at tt,
   21 at ss, 10 at ff) carries the resistor corner: 20.02 mW at tt and
   60.96 % at ss_hot, still over both rows (`signoff sim` of the power bench
   in the low setting at each corner). The driver's current follows its
   bias only as its 0.58th power (bias bench at tt, codes 0 to 31), because
   its 162 ohm load takes back part of each step through the fingers' output
   conductance.
4. A steeper scale, (4 + code) / 20 of the same 60 fingers at code 16, and a
   fixed part of 45 fingers with 35 switched, so that the high setting keeps
   its 80: 19.73 mW at tt, and 56.4 % (tt), 58.7 % (ss_hot), 53.6 %
   (ss_cold) and 52.0 % (ff_cold) as signal. Both rows are met.

The specification's aim of 15 mW is not reached: the driver alone takes
about 10.5 mW at tt, and the array about 8 mW. Holding output fingers off
would lower both (above), at the high setting's cost.

The trim code carries the resistor corner and the output array's threshold
together, and the scale relies on the two moving the same way, as they do
at the four corners. At the crossings where they part (`make crossings`:
slow transistors with low resistors, and 1.62 V at 85 C, all at code 10) the
driver runs at 5.15 to 5.23 mA and its signal share reaches 63.9 to 68.9 %,
while low_p1db holds at 3.18 dBm or more. A driver bias that follows the
driver's own process, not the code, would mend it; it was not built here.

## Sweep reach at a crossing

With the high setting's sweep ending at -2 dBm and the low one's at +1 dBm,
the crossing at ff, 3.0 V and 1.62 V, 85 C ran only 1.95 and 1.74 dB past 3 dB
compression (`make crossings`), short of the 2 dB that G2 asks. One more
level in each (to -1 and +2 dBm) gave 2.95 and 2.74 dB there, and every
other crossing and corner more.

## Whole bench: a false return edge at ss_cold

The whole bench finds each change of setting on the low pin itself. At
ss_cold the pin carried enough of the carrier's ripple, just after the edge
to the low setting, to cross the threshold again, and the search for the
edge back to the high setting took that ripple for it; the bench then
failed. The search for the return edge now starts 100 ns after the first
edge (tests/test_whole.py), well inside the 0.8 us between latches.

## CI time with the low setting

The low setting adds a power sweep and an S-parameter run at every corner,
a low-setting grid to each of the 60 trim runs, two changes of setting to
the whole bench's drive and a bias bench. The clean-clone CI of the commit
that sized the low setting spent 1772 s in its spec stage alone. Two cuts
followed: the low-setting trim grid reads five supply pairs (the trim
supplies and the four extremes, where a monotonic Iq has its extremes) in
place of nine, and the whole bench ends 0.2 us after the disabling word
latches. The next clean-clone CI spent 772 s in the spec stage and 20 min
6 s in all. How much of the drop each cut gave was not measured apart.

That run also shortened each supply pair of the trim grid from 2.5 to 2 us,
and one ss_hot sample then moved 0.2 % between the two windows after the
step from 1.98 to 1.62 V, over the 0.2 % that the bench accepts. The pairs
are back at 2.5 us. With 2.5 us a pair the next CI stopped every trim
run: the low grid's last pair end came to 4 us + 4 x 2.5 us =
1.4000000000000001e-05 s in floating point, past the run's printed stop of
1.4e-05 s, so its last window lay outside the data. Pair ends are now
rounded to whole ns (tests/test_trim.py checks that the last end equals its
printed stop for both pair lists).

## Startup trace with a repeated time

The same CI run stopped the startup bench at tt: ngspice took steps of a
few fs at the enable edge at 320 us, which wrdata's eleven digits print as
one time, and the post script refused the trace as not increasing. It now
keeps the last sample of each printed time and fails only on time that
goes back (tests/test_startup.py).

## Planted slip that its row did not catch

The driver's source switch wired to low in place of its inverse was planted
against low_gain when the low bias was flat over process. With the bias
scaled by the trim code the low gain under the slip came to 16.07 dB at tt
and 10.56 dB at ss_hot (faults stage of the same CI run), above the 10 dB
row, with the whole driver running into the fixed load. The case stays in,
listed in signoff/pending as a miss. Its real symptom is the extra
driver current, and the same patch is planted against low_supply_power too
(23.65 mW at tt under the slip, `signoff sim` of the power bench in the low
setting on a patched copy). A second slip in the setting's switching, the
driver-bias gate select swapped in jtp_ref, is caught by low_driver_bias on
the bias bench (17.5 % at tt, 21.6 % at ss_hot and 11.1 % at ff_cold against
at most 10 %, `signoff sim` on a patched copy). The driver's load switch
wired to lowb was tried first and moved the low gain by under 0.1 dB (13.38
against 13.47 dB at tt), because in the low setting the gate's capacitance,
not the load resistor, sets the driver's gain. It stays in as a case against
low_gain, listed in signoff/pending as a miss.

## Mismatched load behind a lossless line

The first ruggedness deck put each mismatch standard behind a lossless 50 ohm
line, as a phase shifter does on a bench. ngspice then held its time step
near the line's delay (0.59 ns at 90 degrees) and the first ff_cold burst
stalled. Each load is now a resistor in series with an inductor or a
capacitor, set for the wanted Gamma at f0 (jiatrimpa/mismatch.py). The
harmonics see what those two elements give there, and the model reads the
same impedance at every harmonic, so both sides see one load.

## KLU in the driven decks

`option klu` in the [spice] options of every run made the startup bench's
ramps from zero take over five minutes against 65 s, so it is not set
there. In the power deck alone, started from its operating point, it gave
the same figures to every printed digit at tt in both settings, but 421 CPU
seconds for the two runs against 427 s without it (`signoff sim` of the
power bench at tt, same tree, on a loaded machine), so it was left out of
that deck too. The ruggedness deck keeps it.

## Ruggedness: the first cycles of a burst

Into a 3:1 mismatch at ff_cold, driven 3 dB past saturation, the settled
drain stays at 7.25 V or less at every phase, but a drive that steps on
overshoots in its second cycle to 8.07 V. The tuned network rings at the
envelope for about 15 cycles. A linear ramp of the drive envelope was swept
at ff_cold, high setting, eight phases a run: 1, 2, 3, 4, 5 and 7 cycles
gave 7.56, 7.55, 7.44, 7.42, 7.35 and 7.27 V (`make ruggedness-ramps`,
100-cycle bursts), so the bench uses 3 cycles (3.5 ns), the shortest that
holds the row, and prints the step beside it.

The first bursts lasted 40 cycles. The gate's self-bias walks for about 80
cycles after the drive starts, and the drain peak still rose 11 mV (high
setting, tt) and 23 mV (low setting, ff_cold) in the last 5 cycles, so the
bench now drives 100 cycles in the high setting and 120 in the low one and
fails a burst whose drain peak rose more than 10 mV between its last two
windows. A falling peak does not fail, because the highest value of the slot
already holds it. The step is run in short bursts of its own and judged
only on its first 10 cycles.

The deck first used gear integration with the step control free below
0.5 ns, which took about 33 points a cycle in the bursts. It read the
drain 80 mV low and the output 0.1 to 0.3 dB low against trapezoidal steps
of 1/40 cycle, because gear damps the Q = 10 network (the first ramp sweep
made that way gave a 2-cycle ramp 7.57 V and a 3-cycle one 7.36 V). The
deck now integrates by trapezoids and keeps the step short with a 6 f0 sine
that runs only through the bursts and the ring-down windows, so it takes
about 46 points a cycle there and long steps in between. That agreed with
fixed 1/40-cycle steps within 3 mV and 0.01 dB at every phase for 127
against 196 CPU seconds (ff_cold, high setting).

## Ruggedness faults

The drain-peak row is planted with the application circuit's trap capacitor
at 0.39 pF in place of 0.49 pF, which took the drain to 7.88 V at ff_cold.
At 0.049 pF the drain passed 9.5 V but was still rising when its burst
ended, so that slip stops the bench rather than failing the row, and the
detuned trap is used. The input termination drawn 0.35 x 500 um (about 69
kohm) took the drain to 7.74 V too (gear integration). For the ring-down
row three slips were tried (the driver's bypass damping opened, the input
termination opened and the replica's RF bypass cut to 2 x 2 um), and none
rang by more than 2e-5 mV 200 ns after a burst, so that row has no planted
case and stands in signoff/pending.

## Array inrush at enable

Every enable edge took the array to several times its Iq for a few hundred
ns: 4.54 times at tt, 2.72 at ss_hot, 4.35 at ss_cold and 7.72 at ff_cold
over the starts of the startup bench (code 16), and the fast 1.8 V edge gave
4.25 at tt. The architecture had expected the reference to start faster
than the bias filter and the replica bypass settle, but nothing slows the
replica node at start-up. The reference's injectors pull pbias down until
nbias rises, to 0.80 V against 1.24 V settled at tt, and the DAC copies
pbias straight. Its excess current charged the 10 pF replica bypass within
50 ns to 1.32 V, against 1.03 V settled, and the gate followed through the
feed resistor. The array came back to Iq about 0.5 us after en, with the
reference.

The pull-downs of the gate and the replica in jtp_rep now hold both nodes
until a 400 kohm and 2 pF delay from en has charged, which releases them
0.36 us (ff_cold) to 0.72 us (ss_hot) after en rises, after pbias has come
back (a copy of the startup deck with one enable edge from the operating
point at each corner). The replica then charges at the settled DAC current, and the ratio is
1.001 to 1.006 at the four corners (startup bench). The hold is a NAND of en
and the delayed enable, so a disable still reaches the pull-downs through
one gate, and an NMOS clears the delay within 10 ns of en falling. The
startup bench holds low at 0 and has no low setting. In a copy of its deck
with low tied high and one enable edge from the operating point at tt, the
peak went from 6.8 times the low Iq of 1.57 mA to 1.000.
