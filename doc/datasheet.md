# jiatrimpa datasheet

jiatrimpa is an 850 MHz class-AB transmit amplifier for a sensor-node chip on
SKY130. It delivers +10 dBm into 50 ohms from a 3.3 V drain supply, with its
driver and bias on the chip's 1.8 V rail. The quiescent current of the
output stage is trimmed in production through a 5-bit serial register, so
that gain and efficiency hold over process. A low power setting, selected by
a bit of the same register, gives at least 0 dBm at 1 dB compression for at
most 20 mW from both rails, through the same pins, board network and trim
code.

The output stage is an array of 160 thick-oxide NMOS fingers (nfet_g5v0d10v5,
5/0.6 um) in common source, driving a tuned network on the board. Its gate is
fed by a 1.8 V class-A driver through 10 pF, and its DC bias comes from 4
replica fingers inside the array, fed by a current DAC off a weak-inversion
beta-multiplier reference. In the low setting 16 more replica fingers take
the same DAC current, so the array runs at about a fifth of its high-setting
current density, and the driver runs on 45 of its 80 fingers from a bias
that holds over temperature. Every figure below is from ngspice on the kit's
models with the output array drawn and extracted and the other blocks as
schematics, unless the row says otherwise.

## Block diagram

```
            vdd18 (1.62 to 1.98 V)                                 vdd (3.0 to 3.6 V)
               |                                                       |
 en, low -> [jtp_ref] --pbias--> [jtp_dac] --idac/rep--> [jtp_rep]    choke (board)
            reference,           5-bit trim              feed, bypass,  |
            driver bias             ^                    pull-downs,    |
               |                    |                    replica        |
               +--ibias--+          |                    switches       |
                         v          |                     gate          |
 rfin --pad--> [jtp_drv] --10 pF----+---------------> [jtp_out] --drain pad--> network --> 50 ohm
               class A, 10 mA high,                   160 + 4 + 16 replica fingers
               about 5.9 mA low                            |
 [jtp_trim_reg] -> trim[4:0], en, low                     src pad -- 0.5 nH downbond -- ground
```

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| rfin | input | 0 V DC, AC coupled on chip | RF input, 50 ohm termination on chip |
| drain | output | 3.0 to 3.6 V DC through the choke | open drain of the output array |
| src | ground | 0 V | source of the output array, one downbond of 0.5 nH |
| vdd18 | supply | 1.62 to 1.98 V | driver, reference, DAC and bias |
| vss | ground | 0 V | chip ground |
| sclk, sdi, sle, rst_n | input | 1.8 V CMOS | serial trim interface |
| sdo | output | 1.8 V CMOS | read-back of the latched word |

The drain supply is 3.0 to 3.6 V and the temperature range -40 to 85 C. The
drain must not exceed 7.5 V peak for reliability, well inside the device's
10.5 V rating. Over the whole drive sweep, which runs past saturation, the
highest drain peak is 6.86 V (ff_cold, 3.6 V) in the high setting and 6.06 V
in the low one.

## Application circuit

The amplifier is specified in this circuit (benches/board.spice). Every
coil has a series DC resistance of w0 L / 100 and a parallel loss resistance
that sets Q = 10 at 850 MHz; the trap coil's Q of 10 is set at 1.7 GHz.

| Part | Value | Between |
|---|---|---|
| source | 50 ohm | signal and rfin |
| RF pads | 0.15 pF each | rfin, drain to ground |
| supply bonds | 1 nH and 0.1 ohm each | vdd18 and vss to the board |
| source downbond | 0.5 nH | src to ground |
| choke | 100 nH | vdd and drain |
| shunt capacitor | 0.29 pF | drain and ground |
| series coil | 21.6 nH | drain and the DC block |
| DC block | 100 pF | series coil and load |
| second-harmonic trap | 18 nH in series with 0.49 pF | drain and ground |
| load | 50 ohm | output and ground |

The network presents about 256 ohm, real, to the channel at 850 MHz and
shorts the second harmonic through the trap. It was frozen once stability
held: mu stays above 1.10 from 100 MHz to 3 GHz at every corner.

## Results

From `signoff run signoff/jiatrimpa.toml` in `.ci/run` on a clean clone of
commit 7bdb91b (build/signoff/jiatrimpa/spec/values.csv, the same run as the
README's tables). The trim target is 7 mA in the high setting, trimmed at
27 C, 3.3 V and 1.8 V.

| Row | Limit | Worst | Worst corner | Margin | tt |
|---|---|---|---|---|---|
| Output power at 1 dB compression | at least 6 dBm | 7.12 dBm | ss_cold | 1.12 dB | 8.28 dBm |
| Saturated power (3 dB compression) | at least 10 dBm, tt | 11.40 dBm | tt | 1.40 dB | 11.40 dBm |
| Drain efficiency at saturation | at least 30 % | 35.1 % | ss_hot | 5.1 % | 41.4 % |
| Small-signal gain, 50 ohm to 50 ohm | at least 15 dB | 20.63 dB | ss_hot | 5.63 dB | 20.77 dB |
| Trimmed Iq error, 60 mismatch samples | at most 8 % | 2.03 % | ff_cold, sample 6 | 5.97 % | 1.54 % (20 samples) |
| Stability mu, 100 MHz to 3 GHz | above 1 | 1.106 | ff_cold | 0.106 | 1.111 |
| Supply power at saturation | at most 70 mW, tt | 53.3 mW | tt | 16.7 mW | 53.3 mW |
| Drain peak over the sweep | at most 7.5 V | 6.86 V | ff_cold | 0.64 V | 6.26 V |
| Second harmonic (stretch) | at least 30 dBc | 40.0 dBc | ff_cold | 10.0 dB | 42.5 dBc |
| PAE at saturation (stretch) | at least 25 % | 22.1 % | ss_hot | missed by 2.9 % | 25.5 % |
| Output at rated drive, whole circuit | at least 10 dBm, tt | 10.64 dBm | tt | 0.64 dB | 10.64 dBm |
| Output at rated drive, every corner | at least 6 dBm | 9.78 dBm | ss_hot | 3.78 dB | 10.64 dBm |
| Reference start-up time | at most 20 us | 0.72 us | ss_cold | 19.3 us | 0.42 us |
| Model P1dB against transistors | at most 1 dB | 0.73 dB | ss_cold | 0.27 dB | 0.59 dB |
| Register bench and reset test | 0 failures, 0 unknown | 0 of 5535 and 0 of 24 | | | |
| Register timing with 5 % derate | no negative slack | 0.308 ns | fast (hold) | 0.308 ns | |

The rated drive is -8 dBm available from the source. S11 at 850 MHz is
-8.9 dB (ff_cold) to -13.2 dB (ss_cold). The output noise floor at the load is
about -146 dBm/Hz, an estimate from .noise at the operating point
(doc/records.md), because ngspice has no periodic noise analysis.

![Pout, gain and drain efficiency against available input power](power_curves.png)

The curves come from `make records` (the power bench at tt, ss_hot and
ff_cold). The internal load-line at saturation, with the displacement
currents of C_gd and C_db removed from the drain current, is the output of
`make loadline` at tt:

![load-lines at saturation](loadline.png)

## Low power setting

The register's low bit selects it, at any time after en: 16 more replica
fingers take the DAC's current, so the trimmed code sets a fifth of the
array's current density (1.57 mA of Iq at tt), and the driver runs on its 45
fixed fingers from a bias that holds within 10 % from -40 to 85 C and
follows the trim code. Pins, board and network are the same. From the same
CI run:

| Row | Limit | Worst | Worst corner | Margin | tt |
|---|---|---|---|---|---|
| Output power at 1 dB compression | at least 0 dBm | 2.93 dBm | ss_hot | 2.93 dB | 6.69 dBm |
| Small-signal gain, 50 ohm to 50 ohm | at least 10 dB | 13.19 dB | ss_hot | 3.19 dB | 13.47 dB |
| Stability mu, 100 MHz to 3 GHz | above 1 | 1.105 | ss_hot | 0.105 | 1.110 |
| Drain peak over the sweep | at most 7.5 V | 6.06 V | ff_cold | 1.44 V | 5.41 V |
| Supply power, both rails, 0 dBm at the load | at most 20 mW, tt | 19.73 mW | tt | 0.27 mW | 19.73 mW |
| Trimmed Iq error, 60 mismatch samples | at most 8 % | 7.47 % | ss_hot, sample 18 | 0.53 % | 5.16 % (20 samples) |
| Driver's peak signal current at 0 dBm out, of its bias | at most 60 % | 58.7 % | ss_hot | 1.3 % | 56.4 % |
| Driver bias over -40 to 85 C | at most 10 % | 4.71 % | ff_cold | 5.29 % | 2.56 % |
| Change of setting under rated drive, to 0.1 dB | at most 2 us, both ways | 0.158 us | ff_cold, to high | 1.84 us | 0.090 us |
| Drain peak through a change of setting | at most 7.5 V | 6.46 V | ff_cold | 1.04 V | 5.88 V |

| Corner | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| Supply power with 0 dBm at the load, both rails | 19.73 mW | 17.84 mW | 17.00 mW | 21.86 mW |
| Driver current with 0 dBm at the load | 5.87 mA | 5.75 mA | 5.77 mA | 6.27 mA |
| Saturated power (3 dB compression) | 8.49 dBm | 5.57 dBm | 7.67 dBm | 9.12 dBm |
| Settling to 0.1 dB, high to low | 0.075 us | 0.067 us | 0.141 us | 0.068 us |
| Settling to 0.1 dB, low to high | 0.090 us | 0.107 us | 0.158 us | 0.158 us |
| Array's peak current, high to low | 19.2 mA | 17.5 mA | 20.0 mA | 18.9 mA |
| Array's peak current, low to high | 24.9 mA | 23.6 mA | 25.8 mA | 27.0 mA |

The high setting takes 42.3 mW at tt for the same 0 dBm. Only the 20 mW
limit at tt is specified; the other corners are printed. The design aimed
at 15 mW and did not reach it, because the driver needs 3.1 to 3.4 mA of
peak current at 0 dBm out into the output gate's capacitance with Miller,
and holds that below 60 % of its bias. S11 at 850 MHz is -8.7 dB (ff_cold)
to -11.9 dB (ss_cold).

Outside the four corners (doc/crossings.md, `make crossings`), the low
setting's P1dB stays at 3.18 dBm or more, but the driver's bias follows the
trim code, which carries the resistor corner and the array's threshold
together. Where they part, slow transistors with low resistors and the
1.62 V rail at 85 C, the driver's peak signal current at 0 dBm out reaches
64 to 69 % of its bias, over the 60 % that the four corners hold.

![output and supply power in both settings](power_settings.png)

The curves come from `make power` (the power bench at tt in both
settings).

## Reliability

The drain of the output array swings to about twice the supply at
saturation. Its peak must stay below 7.5 V, which the network holds to
6.86 V at 3.6 V and -40 C with the drive 3 dB past saturation, and to 6.46 V
through a change of setting under rated drive. The thick-oxide
array and the compensation mirror in jtp_rep are the only devices that see
the drain; every thin-oxide device sits on the 1.8 V rail.

## Ruggedness and load pull

An antenna near a hand, a battery or a metal case moves the load well away
from 50 ohm. The ruggedness bench drives the amplifier in bursts into a 3:1
mismatch (|Gamma| = 1/2 at the board's output) at eight phases, one phase a
burst, and watches the drain from the first cycle of each burst to its
settled end and 200 ns after the drive stops. It is judged at ff_cold
(3.6 V, -40 C), which gives the highest drain swing, with -3.3 dBm
available, at least 3 dB past 50-ohm saturation at every corner. Each
burst lasts 100 cycles (120 in the low setting) and is judged only once its
drain peak has stopped rising. The figures below come from the ruggedness
bench in the clean-clone CI of commit b6a83fd (29 min 13 s on 8 cores).

The drive envelope must rise over at least 3 carrier cycles (3.5 ns). With
a hard step the network's envelope ringing lifts the second cycle well over
the settled swing, and the drain reaches 8.08 V. Linear ramps of 1, 2,
3, 4, 5 and 7 cycles gave 7.56, 7.55, 7.44, 7.42, 7.35 and 7.27 V
(`make ruggedness-ramps`), so 3 cycles is the shortest ramp that holds the
drain under 7.5 V.

| Phase of Gamma | Load (ohm) | Pout (dBm) | Drain peak, 3-cycle ramp (V) | Settled (V) | Drain peak, step (V) |
|---|---|---|---|---|---|
| 0 deg | 150.0 + j0.0 | 12.77 | 6.788 | 6.781 | 6.788 |
| 45 deg | 69.1 + j65.1 | 11.14 | 7.250 | 7.250 | 7.652 |
| 90 deg | 30.0 + j40.0 | 9.76 | 7.267 | 7.215 | 8.076 |
| 135 deg | 19.2 + j18.1 | 9.31 | 7.241 | 7.207 | 8.051 |
| 180 deg | 16.7 + j0.0 | 9.85 | 7.233 | 7.229 | 7.791 |
| 225 deg | 19.2 - j18.1 | 11.34 | 7.441 | 7.155 | 7.659 |
| 270 deg | 30.0 - j40.0 | 12.98 | 6.729 | 6.420 | 7.027 |
| 315 deg | 69.1 - j65.1 | 13.26 | 5.882 | 5.640 | 6.252 |

The drain's ringing 200 ns after each burst stays below 1e-4 mV at every
phase at tt and ff_cold in both settings, which is the simulator's floor. At tt the drain
peaks at 6.68 V (step 7.26 V), and in the low setting, driven at
+1.1 dBm, at 6.95 V at ff_cold and LOW_6.68 V at tt.

### Load pull

`make loadpull` runs the amplifier into the centre and eight phases at
|Gamma| of 1/6, 1/3 and 1/2 at tt and ff_cold in both settings, at the drive
that saturates it into 50 ohm and 3 dB more (doc/loadpull.md, with every
point's output power, drain efficiency, PAE, drain peak and H2). At tt in
the high setting the output moves between 10.68 and 11.69 dBm over the 1/6
circle, against 11.40 dBm into 50 ohm, and falls most toward low resistance
(8.15 dBm at 19 + j18 ohm on the 3:1 circle). The most output lies toward
60 - j15 ohm. Over all loads and both drives the drain peak stays at or
below 7.22 V at ff_cold in the high setting and 6.89 V in the low one. The
model, given the same loads, stays within 0.23 dB of the transistors' output
power at every point up to |Gamma| = 1/3 (`make loadpull-model` on the
recorded transistor runs).

![load pull: output power, drain efficiency and drain peak](loadpull.png)

The transistor runs were made before the start-up hold was added to jtp_rep.
That change moves no RF figure (power and sparam benches at tt in both
settings, identical to four digits).

## Serial trim interface

jtp_trim_reg is a 7-bit shift register clocked by sclk (at most 10 MHz).
A word {en, low, trim[4:0]} is shifted in on sdi at rising sclk, MSB (en)
first, while sle is low. A rising sclk with sle high copies the word to the
outputs and leaves it in the shift register, so the next seven clocks shift
it out on sdo for read-back. rst_n is an asynchronous, active-low reset of
every flop to code 16 in the high setting with en low.

| Bit | 6 | 5 | 4 | 3 | 2 | 1 | 0 |
|---|---|---|---|---|---|---|---|
| Function | en | low | trim[4] | trim[3] | trim[2] | trim[1] | trim[0] |
| Reset | 0 | 0 | 1 | 0 | 0 | 0 | 0 |

en = 1 enables the reference and with it the whole stage; low = 1 selects
the low power setting; trim[4:0] is the quiescent-current code of both
settings. The constraints of the flow (flow/constraint.sdc) give the host's
timing: it changes sdi, sle and the release of rst_n no later than 20 ns
after a rising sclk and holds them at least 2 ns past it, and sdo is valid
20 ns after the edge. The benches change sdi on the falling edge, 50 ns from
either rising edge. After the word that sets en, the reference settles to
0.1 % within about 1.9 us at tt, and the stage should not be driven before
then. The output gate is held low for the first 0.36 to 0.72 us after en
rises (0.52 us at tt), and the array's current then comes up to Iq without
overshoot: its peak after any start is at most 1.006 times Iq, 7.08 mA at tt
(startup bench at the four corners, code 16, commit 3ff86a4). A word that
changes only low may be written under drive: the output settles within
0.1 dB of its new level in the time given under "Low power setting", and the
drain stays under 7.5 V.

## Production trim

The trim sets the output array's quiescent current to 7 mA in the high
setting, and with the same code to 1.57 mA in the low one.

1. Conditions: 27 C, vdd at 3.3 V, vdd18 at 1.8 V, no RF drive, rfin and the
   output terminated in 50 ohm.
2. Reset the register (rst_n low, then high), then write each candidate word
   {en = 1, code} and latch it. Read the word back on sdo once to check the
   interface.
3. After each word, wait at least 2 us and measure the mean current of the
   3.3 V supply, which is the array's Iq.
4. Keep the code whose Iq is nearest 7 mA. On a tie keep the lower code. One
   code step is I_u, about 185 uA (2.6 % of the target) at tt, and Iq goes as
   I_u (24 + code).
5. Reject the part if the chosen code is 0 or 31 and its Iq is still more
   than half a step from 7 mA, or if the current stays near zero (a
   reference that never started).
6. Low setting: the same code serves it, and it has no search of its own.
   Write {en = 1, low = 1, code}, wait at least 2 us and measure the 3.3 V
   supply's mean current. Reject the part if it is more than 8 % from
   1.57 mA, the low-setting Iq of the nominal part at its code (trim bench
   at tt, 27 C, 3.3 V and 1.8 V).
7. Store the code. The host writes {1, low, code} at every start, with low
   as the link needs.

Untrimmed (code 16), the 60 mismatch samples of the trim bench lie between
-22.6 % (ss_hot) and +28.8 % (ff_cold) of the target, and the trimmed codes
between 7 and 27 (tt 13 to 20, ss_hot 18 to 27, ff_cold 7 to 13), with at
least four codes to spare at either end (trim bench in the CI run above).
After trimming, Iq stays within 2.03 % of the target over 3.0 to 3.6 V and
1.62 to 1.98 V at 27 C. In the low setting, at the same codes, Iq lies
between 1.46 and 1.62 mA at the trim supplies and within 7.47 % of 1.57 mA
over the supply extremes, and moves by up to 2.41 % over 3.0 to 3.6 V. The trim
transfer over temperature, from the trim search deck at tt, is in
doc/records.md; the reference is PTAT, so Iq falls at -40 C and rises at
85 C with the same code:

![trim transfer at -40, 27 and 85 C](trim_transfer.png)

## Model

jiatrimpa/model.py predicts compression, efficiency, AM-PM, trim error and
the output noise floor from block runs at the same corner: the DC tables of
the driver, the array, the replica and the driver's bias diode, the
charges of the driver and the array, and the amplifier's small-signal
responses at DC and f0 to 5 f0. Its 1 dB point lies 0.12 to 0.21 dB above
the transistors' at the four corners in both settings (model bench,
`signoff sim` at commit c5ff1a9, one run a corner and setting).
doc/failures.md gives the forms that were tried and each mechanism's share.
AM-AM and AM-PM at three corners are in doc/records.md, written by `make
records` with the model as it stood before the body effect, the bias diode
and the charges were added. It was not run again for this version.

![AM-AM and AM-PM](am_pm.png)

## Layout of the output array

The array is drawn by layout/jtp_out.py: 160 fingers in two mirrored rows,
the replica fingers at the centroid, dummies at the row ends, a substrate tap
ring, gate feeds from both ends and the drain bus on metal 2 and above. It
is clean in DRC and matches its schematic in LVS (`signoff run
signoff/jtp_out.toml` in the CI run above, which gives 2732 um^2), and
covers 98.49 x 27.74 um (printed by layout/jtp_out.py in the same run). The 4 fixed and 16 low-setting replica
fingers share the centroid, each group with its own source line.

![jtp_out layout](jtp_out.png)
