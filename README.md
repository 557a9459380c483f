# jiatrimpa

jiatrimpa is an 850 MHz class-AB transmit amplifier for a wireless sensor-node
chip on SKY130. It delivers +10 dBm into 50 ohms from a 3.3 V rail, with a
1.8 V driver and bias rail. A thick-oxide NMOS array (nfet_g5v0d10v5) drives an
off-core tuned network, and its quiescent current is set by replica fingers in
the array and trimmed in production by a 5-bit current DAC, so gain and
efficiency hold over process. A low power setting, selected through the same
register, gives at least 0 dBm at 1 dB compression at every corner and takes
under 20 mW from both rails with 0 dBm at the load at tt, against 42 mW in
the high setting, through the same pins, board network and trim.

Every block is a hand-written SPICE subcircuit on the kit's devices. The
output array is drawn (`layout/jtp_out.py`) and every bench simulates its
extraction inside the schematic of the other blocks, at tt, ss_hot, ss_cold
and ff_cold. The register has a self-checking bench and goes through the
stock OpenROAD flow on sky130hd. A quasi-static model of the amplifier,
parameterised from block runs at each corner, gives the records too long for
CI, and doc/datasheet.md describes the IP for its users.

## Block diagram

```
            vdd18 (1.62 to 1.98 V)                                 vdd (3.0 to 3.6 V)
               |                                                       |
 en, low -> [jtp_ref] --pbias--> [jtp_dac] --idac/rep--> [jtp_rep]    choke (board)
 (1.8 V)    weak-inversion      5-bit, steered          feed R,         |
            beta multiplier,    trim[4:0]               RF bypass,      |
            start-up, low       ^                       gate pull-down, |
            setting bias        |                       replica switches|
               +--ibias--+      |                          |            |
                         v      |                         gate          |
 rfin --pad--> [jtp_drv] --MIM--+-------------------> [jtp_out] --drain pad--> network --> 50 ohm
 50 ohm        class A, 10 mA,                        160 + 4 + 16 replica      (Q = 10 coils)
 source        5.9 mA low                             fingers of 5/0.6 um
                                                           |
 [jtp_trim_reg] (1.8 V logic) -> trim[4:0], en, low       src pad -- 0.5 nH downbond -- ground
```

| Cell | Function | Ports |
|---|---|---|
| jtp_ref | cascoded beta multiplier with its pair in weak inversion, start-up and enable, PMOS gate lines for the DAC, the driver's bias in both settings (PTAT in the high one; PTAT and CTAT, scaled by the trim code, in the low one) | vdd18 vss en low t0 t1 t2 t3 t4 pbias pcas ibias |
| jtp_dac | 5-bit binary DAC, I_dac = I_u (24 + code), cascoded PMOS units copied off the reference's mirror and steered to the output or a dump | vdd18 vss pbias pcas t0 t1 t2 t3 t4 idac |
| jtp_rep | replica feed resistor to the output gate, RF bypass, pull-downs at the gate and the replica that hold for about 0.5 us after en rises, drain-supply compensation, the replica fingers' source switches (fixed group always on, low group on in the low setting) | vdd18 vss rep gate en drain low src src_fixed src_low |
| jtp_drv | class-A common-source driver of 45 fixed and 35 switched fingers, each part with its own load, the switched part off in its sources in the low setting; input coupling, 50 ohm termination, coupling to the output gate | vdd18 vss rfin gate ibias low |
| jtp_out | 160 output fingers, 4 fixed and 16 low-setting replica fingers (N = 40 and N = 8), end dummies (drawn) | drain gate rep src vss src_fixed src_low |
| jtp_core | the five blocks, the 50 ohm and 50 pF filter on the bias supply, estimated wire loads | vdd18 vss en low t0 t1 t2 t3 t4 rfin drain src |
| jtp_trim_reg | serial register (SystemVerilog) of the word {en, low, trim[4:0]}, reset to code 16 in the high setting with en low | sclk sdi sle rst_n sdo trim[4:0] en low |

jtp_rep has a vdd18 port, which the architecture's port list lacks, because
its pull-downs need an inverted and delayed enable. jtp_out uses L = 0.6 um
rather than 0.5 um, because the shorter fingers move Iq by 6 % over the 3.0
to 3.6 V rail (doc/failures.md).

## Results

The figures come from `signoff run signoff/jiatrimpa.toml` in `.ci/run` on a
clean clone of commit 7bdb91b (build/signoff/jiatrimpa/spec/values.csv and the
benches' logs, CI 23 min 59 s on 8 cores), with the drawn and extracted
jtp_out and the other blocks as schematics. That run ended in SIGNOFF OPEN
for signoff/jiatrimpa.toml: all 32 items of its spec check passed at every
corner (the PAE stretch target, which gates nothing, is missed at ss_hot),
and five of its seven planted faults were caught; the two that their row
does not catch stand in signoff/pending. signoff/jtp_out.toml ended in
SIGNOFF PASS. The trim target is 7 mA in the high setting, and iq_trim and low_iq_trim
cover 20 mismatch samples at each of tt, ss_hot and ff_cold. The
schematic-array column (`make schematic`) was not run for these tables.

### High setting

| Row | Limit | Worst | Worst corner | Margin | tt |
|---|---|---|---|---|---|
| p1db | at least 6 dBm | 7.12 dBm | ss_cold | 1.12 dB | 8.28 dBm |
| psat | at least 10 dBm | 11.40 dBm | tt | 1.40 dB | 11.40 dBm |
| drain_efficiency | at least 30 % | 35.1 % | ss_hot | 5.1 % | 41.4 % |
| gain | at least 15 dB | 20.63 dB | ss_hot | 5.63 dB | 20.77 dB |
| iq_trim | at most 8 % | 2.03 % | ff_cold, sample 6 | 5.97 % | 1.54 % (20 samples) |
| stability | mu at least 1 | 1.106 | ff_cold | 0.106 | 1.111 |
| supply_power | at most 70 mW | 53.3 mW | tt | 16.7 mW | 53.3 mW |
| drain_peak | at most 7.5 V | 6.86 V | ff_cold | 0.64 V | 6.26 V |
| harmonic2 (stretch) | at least 30 dB | 40.0 dB | ff_cold | 10.0 dB | 42.5 dB |
| pae (stretch) | at least 25 % | 22.1 % | ss_hot | missed by 2.9 % | 25.5 % |
| function_typical | at least 10 dBm | 10.64 dBm | tt | 0.64 dB | 10.64 dBm |
| function | at least 6 dBm | 9.78 dBm | ss_hot | 3.78 dB | 10.64 dBm |
| startup_time | at most 20 us | 0.72 us | ss_cold | 19.3 us | 0.42 us |
| startup_current | 0.9 to 1.1 | 1.000 | every corner | 0.1 | 1.000 |
| reference_settled | at most 1 % | 6.2e-9 % | ss_hot | 1 % | 4.8e-9 % |
| model_p1db | at most 1 dB | 0.73 dB | ss_cold | 0.27 dB | 0.59 dB |
| sweep_reach | at least 2 dB past 3 dB compression | 5.34 dB | tt | 3.34 dB | 5.34 dB |
| logic_bench | 0 failures | 0 of 5535 checks | | | |
| logic_reset | 0 unknown outputs | 0 of 24 | | | |
| flow rows | no violation, no negative slack, 5 % derate | 0, 0.308 ns | fast corner, hold | 0.308 ns | |

Against the README table before the low setting, the high setting's
worst-corner P1dB fell by 0.09 dB (7.21 to 7.12 dBm), Psat by 0.03 dB, gain
by 0.20 dB (the driver's source switch degenerates its switched part) and
drain efficiency by 0.4 points, each inside the 0.3 dB or 1 point allowed.
The rated output at tt fell from 10.72 to 10.64 dBm.

The startup_inrush row (the array's peak 3.3 V current after every start
over its settled Iq, at most 3) came after that run. The startup bench gives
1.001 at tt and ss_hot, 1.006 at ss_cold and 1.003 at ff_cold (`signoff sim`
at each corner on commit 3ff86a4), against 4.54, 2.72, 4.35 and 7.72 before
the pull-downs were held (doc/failures.md, "Array inrush at enable").

The clean-clone CI of commit 7f42b3c (29 min 43 s and 158 CPU minutes on 8
cores, SIGNOFF OPEN for the three fault misses of signoff/pending,
jtp_out SIGNOFF PASS) ran the rows added since: ruggedness_drain_peak
7.44 V at ff_cold into a 3:1 mismatch with a 3-cycle drive ramp (8.08 V
with a step, printed), ruggedness_ringdown 1.2e-5 mV, startup_inrush 1.006
at worst, model_p1db and model_low_p1db 0.12 to 0.21 dB, and low_iq_trim
7.31 % at worst with the low target at 1.554 mA. The tables above are not
regenerated from that run.

### Low setting

Selected by the register's low bit (`low=1` on the power and sparam
benches). Each row holds at tt, ss_hot, ss_cold and ff_cold unless it names
its corner.

| Row | Limit | Worst | Worst corner | Margin | tt |
|---|---|---|---|---|---|
| low_p1db | at least 0 dBm | 2.93 dBm | ss_hot | 2.93 dB | 6.69 dBm |
| low_gain | at least 10 dB | 13.19 dB | ss_hot | 3.19 dB | 13.47 dB |
| low_stability | mu above 1, 100 MHz to 3 GHz | 1.105 | ss_hot | 0.105 | 1.110 |
| low_drain_peak | at most 7.5 V | 6.06 V | ff_cold | 1.44 V | 5.41 V |
| low_supply_power | at most 20 mW with 0 dBm at the load, tt | 19.73 mW | tt | 0.27 mW | 19.73 mW |
| low_iq_trim | at most 8 % | 7.47 % | ss_hot, sample 18 | 0.53 % | 5.16 % (20 samples) |
| low_driver_share | at most 60 % of the driver's bias as peak signal current at 0 dBm out | 58.7 % | ss_hot | 1.3 % | 56.4 % |
| low_driver_bias | at most 10 % over -40 to 85 C | 4.71 % | ff_cold | 5.29 % | 2.56 % |
| mode_switch | within 0.1 dB in at most 2 us, both directions | 0.158 us | ff_cold, to high | 1.84 us | 0.090 us |
| mode_switch_drain | at most 7.5 V through each change | 6.46 V | ff_cold | 1.04 V | 5.88 V |
| low_sweep_reach | at least 2 dB past 3 dB compression | 3.96 dB | tt | 1.96 dB | 3.96 dB |

The supply power with 0 dBm at the load is printed at every corner: 19.73 mW
at tt, 17.84 mW at ss_hot, 17.00 mW at ss_cold and 21.86 mW at ff_cold, from
42.3 mW in the high setting at tt, and the driver's current there is 5.87,
5.75, 5.77 and 6.27 mA. The aim of 15 mW is not reached: the driver alone
takes about 10.5 mW at tt (doc/failures.md, "Low driver: the supply row
against the signal share"). A change of setting under rated drive settles
within 0.1 dB in 0.067 to 0.141 us to the low setting and 0.090 to 0.158 us
back, and the array's current peaks at 17.5 to 20.0 mA and 23.6 to 27.0 mA
through the two changes (whole bench, all four corners).

![output and supply power in both settings](doc/power_settings.png)

The plot comes from `make power` (the power bench at tt in both settings).

### Both settings

The trim bench also prints each rail's share of Iq at the trimmed code:
at most 0.62 % over 1.62 to 1.98 V and 0.51 % over 3.0 to 3.6 V in the
high setting, and 0.59 % and 2.41 % in the low one, over the 60 samples. The whole bench prints the reference current's shift under rated
drive (`iref_drive_pct`, at most 0.0021 % in size) and the sparam bench S11
at 850 MHz (-8.9 dB at ff_cold to -13.2 dB at ss_cold in the high setting,
-8.7 to -11.9 dB in the low one). `signoff run signoff/jtp_out.toml` ends in
SIGNOFF PASS (drc, lvs, extraction and the replica ratios of the drawn array,
98.49 by 27.74 um, 2732 um^2). The crossings outside the four corners are in
doc/crossings.md, and the drive sweep that chose 160 fingers at 7 mA is in
doc/failures.md. The rows not met stand in `signoff/pending`: the PAE
stretch target, and two planted slips of the low setting's switching that
their row, low_gain, does not catch (doc/failures.md, "Planted slip that its
row did not catch").

## Register map and production trim

jtp_trim_reg holds the 7-bit word {en, low, trim[4:0]}, shifted in on sdi at
rising sclk, MSB first, while sle is low, and latched by a rising sclk with
sle high. sdo reads back all 7 bits. rst_n resets it to en = 0, low = 0 and
code 16.

| Bit | 6 | 5 | 4 | 3 | 2 | 1 | 0 |
|---|---|---|---|---|---|---|---|
| Function | en | low | trim[4] | trim[3] | trim[2] | trim[1] | trim[0] |
| Reset | 0 | 0 | 1 | 0 | 0 | 0 | 0 |

The production trim is one search, in the high setting, at 27 C, 3.3 V and
1.8 V with no drive: write {1, 0, code} for each code, wait 2 us, and keep
the code whose 3.3 V current is nearest 7 mA (the lower code on a tie).
Reject the part if that code is 0 or 31 and still more than half a step
from 7 mA, or if the current stays near zero. The low setting takes the same
code and has no search of its own: write {1, 1, code} and reject the part if
its Iq is more than 8 % from 1.57 mA, the low-setting Iq of the nominal part
at its code (trim bench at tt). doc/datasheet.md gives the steps in full.

## Trim register layout

jtp_trim_reg is placed and routed by the stock OpenROAD-flow-scripts flow on
sky130hd (`flow/config.mk`, `flow/constraint.sdc`) in a 70 by 70 um block
whose 50 um core is 28 % filled. The flow repairs at the slow and fast
corners together. `flow/run.py` then times the routed netlist with the
flow's extracted SPEF in OpenSTA, one corner's Liberty at a time, with the
5 % derate (early 0.95, late 1.05) of the SDC. The figures below are those
of the 7-bit register, from the flow bench of the same CI run as the
Results (its final_slow.rpt and final_fast.rpt).

| Row | Limit | Value | Liberty |
|---|---|---|---|
| flow_route | at most 0 | 0 violations | |
| flow_slack_slow | at least 0 | 0.997 ns (hold; setup 77.39 ns) | ss, -40 C, 1.60 V |
| flow_slack_fast | at least 0 | 0.308 ns (hold; setup 79.24 ns) | ff, -40 C, 1.95 V |
| flow_derate | at least 5 % | 5 % | |

## Design procedure

The output stage follows the quasi-static class A/B procedure of Kushner
(Microwave Power Amplifier Analysis and Design, sections 2 to 4) carried to
MOS. `make procedure` reads the DC I-V table of one 5/0.6 um finger from
`make tables` and prints the knee, I_max at the driver's gate swing, the
tuned-load drain resistance for the constant-gm and linear-gm cases and for
the table's own shape, the peak drain voltage at 3.6 V, the figures at the
built 250 ohm, and the input power from Kushner's equations 3.3 and 3.7. It
takes the built design's 160 fingers at 7 mA and the gate swing of 0.37 V
that the driver gives at 3 dB compression (jiatrimpa/gate_swing.py reads it
from the power bench at tt). Its output on the current tables includes
these lines:

```
output array: 160 fingers of 5 um by 0.6 um, nfet_g5v0d10v5
quiescent gate voltage: 1.011 V
quiescent drain current: 7.00 mA
peak gate swing |V|: 0.370 V
knee voltage: 0.565 V
I_max: 28.5 mA
table shape drain load: 197 ohm
table shape output power: 12.8 dBm
table shape drain efficiency: 55.2 %
peak drain voltage at 3.6 V with the full swing to the knee: 6.64 V
at 250 ohm, output power: 12.7 dBm
at 250 ohm, output power after the network: 11.5 dBm
at 250 ohm, peak drain voltage at 3.6 V: 6.86 V
output gate capacitance with Miller at Iq: 3.65 pF
input power with common lead (eq. 3.3): 0.0842 mW
input power with Miller (eq. 3.7): 0.626 mW
driver gain into the output gate: 12.0 dB
output stage gain into the load: 12.7 dB
small-signal gain estimate: 24.7 dB
```

The first array (128 fingers at 4 mA) came from the same procedure with
the first cut's defaults; the drive sweep of the corner work took it to 160
fingers at 7 mA and the driver to 10 mA, for the Miller-inclusive input
power (doc/failures.md, "Array size and bias point"). The network is set to
250 ohm rather than the procedure's optimum of 197 ohm. The procedure puts
the two within 0.1 dB of output power (12.7 against 12.8 dBm at the drain),
and the power bench gave P1dB 5.80 dBm at 200 ohm and 6.34 dBm at 300 ohm
against 6.16 dBm at 250 ohm (runs of the power bench at tt with the network
retuned, before the shunt correction below), because the higher load needs
less fundamental current (12.2 against 13.9 mA) from an array whose
compression is its own gm3 rather than the knee. 300 ohm was not taken
because the peak drain voltage rises with the load, and at 250 ohm the
procedure already gives 6.86 V at 3.6 V against the 7.5 V limit.

The internal load-line, from `make loadline`, is the drain current with
C_gd d(v_ds - v_gs)/dt and C_db dv_ds/dt removed, with both capacitances from
a two-port run of the extracted array at its bias (0.293 pF and 0.230 pF at
tt). The internal loop closes to 0.19 of the peak current, against 0.71 for
the terminal current. It set the network's shunt
capacitance: the channel must see a real load, not the drain pin.

![load-lines at saturation](doc/loadline.png)

![drive sweep](doc/power_sweep.png)

Both plots come from the power bench at tt (`make loadline`, which runs
`make power` first).

## Model

`jiatrimpa/model.py` computes AM-AM, AM-PM, drain efficiency, the 1 dB and
3 dB points, the trim-error budget and the output noise floor at one corner.
It reads the DC tables of four channels (the driver, the output array, the
diode-connected replica and the driver's bias diode), the gate and drain
charges of the driver and the array, and the amplifier's small-signal
responses at DC and f0 to 5 f0 to the source, to a test current beside each
channel and to one from each gate. The array and the replica see their body
through g_mb / g_m. Each channel's current and charge beyond their linear
parts are fed back through those responses until the node voltages at every
harmonic hold. With the
harmonics shorted and one channel, this is the tuned-load analysis of the
class A/B procedure. The model bench makes every one of those runs at the
corner it judges and then sweeps the transistors in 1 dB steps around the
model's 1 dB point. `make records` writes doc/records.md and the curves of
the datasheet.

## Use

The project needs ngspice 45, Icarus Verilog, Python 3 with venv, GNU make,
SKY130 under `$PDK_ROOT` (sky130A), OpenROAD-flow-scripts under
`$FLOW_HOME` with Yosys, OpenROAD, OpenSTA and KLayout on the path, and
`signoff`, the sign-off command installed on the machine. `signoff` judges every row of the specification
over the corners. Only a run that ends in SIGNOFF PASS is signed off.

On a fresh machine these two commands do all the set-up:

```
make power   # main job: the typical-corner drive sweeps of both settings, their tables and plots
make test    # pytest, then signoff run on every configuration in signoff/
```

`.ci/run` installs what is missing, builds everything, runs `make test`
with an empty HOME, prints `signoff/pending` and the time CI took, and fails
on SIGNOFF FAIL.

| Target | Does |
|---|---|
| `make tables` | gm/ID tables and the I-V table of one output finger, in build/tables |
| `make procedure` | the class A/B procedure on those tables |
| `make rtl` | the trim register for d_cosim (Icarus) |
| `make power` | the power bench at tt in both settings, its tables, doc/power_sweep.png and doc/power_settings.png |
| `make loadline` | the load-lines at saturation, doc/loadline.png |
| `make layout` | build/gds/jtp_out.gds and doc/jtp_out.png |
| `make drive-sweep` | the power bench at tt, ss_hot and ss_cold with the trim target at 5 to 9 mA |
| `make crossings` | the power, trim, startup and sparam benches at the crossings of benches/crossings.toml, in both settings, doc/crossings.md |
| `make schematic` | the power and sparam benches on the schematic array |
| `make flow` | the trim register through the OpenROAD flow and both timing corners, in build/flow |
| `make loadpull` | the power and load-pull benches at tt and ff_cold in both settings, 25 mismatched loads at two drives on transistors and in the model, doc/loadpull.md and doc/loadpull.png |
| `make loadpull-report` | the model's columns of doc/loadpull.md again, from the block runs of the last `make loadpull` |
| `make records` | the model at tt, ss_hot and ff_cold and the power bench there: doc/records.md and the datasheet's curves |
| `make pytest` | unit tests only |

Single benches run as `signoff sim signoff/jiatrimpa.toml BENCH --corner tt`,
with BENCH one of power, sparam, trim, startup, whole, model, bias, logic and
flow, and `--at low=1` for the low setting of power and sparam.

## Benches

| Bench | What it runs |
|---|---|
| power | trim at 27 C over all 32 codes in one transient, then one transient that steps the source from -33 dBm in three 4 dB steps and then 1 dB steps, to -1 dBm in 60-cycle levels (high setting) or +2 dBm in 80-cycle levels (low setting, `low=1`); each level is judged on its last 10 cycles against 10 cycles a half level earlier. It prints the supply power, the driver's current and its signal share with 0 dBm at the load, and how far the sweep runs past 3 dB compression |
| sparam | trim, then a transient and an operating point whose Iq must agree within 2 %, then .sp from 100 MHz to 3 GHz; mu from scikit-rf's S matrix |
| trim | command: the code sweep and nearest-code choice at 27 C, 3.3 V and 1.8 V, then the nine supply pairs at that code in the high setting and five (the trim supplies and the four extremes) in the low one, each rail's share of Iq in both, 20 mismatch samples |
| startup | both supply orders over 100 us, en high through a ramp, en low for 1 us and for 50 us, and vdd18 rising in 10 ns with en high; the reference settling and the array's peak current over its Iq after each start |
| model | command: trim search and grid, block runs (DC tables and charges of the driver and the array, DC tables of the replica and the bias diode; small-signal responses of the amplifier at DC and f0 to 5 f0; .noise), the model's sweep, and a transistor sweep of 1 dB steps around the model's 1 dB point |
| flow | command: the OpenROAD flow on the trim register in $SIGNOFF_DIR, then OpenSTA at each corner; no corner of the amplifier applies |
| whole | command: trim search, then power-up, the register in d_cosim loading the complement of the code and then the code with en high, rated drive (-8 dBm available), the low setting and the high one again under drive (settling to 0.1 dB, drain peak and the array's peak current for each change), and en cleared under drive |
| bias | jtp_ref into jtp_drv alone: the driver's current in both settings at -40, 27 and 85 C, at code 16 (`code=` for another) |
| logic | command, no corners: the trim register in Icarus against a reference model (every code in both settings with en low and high, read-back of all 7 bits on sdo, random cycles with asynchronous resets), and a reset test from unknown inputs with sclk idle and toggling |

The amplifier sits in the application circuit of `benches/board.spice` in
every bench: a 50 ohm source and load, 0.15 pF pads, 1 nH and 0.1 ohm supply
bonds, the 0.5 nH source downbond, a 100 nH choke, 0.29 pF of shunt
capacitance at the drain, a 21.6 nH series coil, a DC block, and a
second-harmonic trap of 18 nH and 0.49 pF at the drain. Each coil has
w0 L / 100 in series and a parallel loss resistance that gives Q = 10 at
850 MHz.

## Folders

`cells/` subcircuits, `layout/` the gdstk script of jtp_out, `benches/`
decks, post scripts and the application circuit, `jiatrimpa/` the procedure,
tables, load-line, sweep, trim, model and record code, `rtl/` the trim
register and its testbenches, `flow/` its OpenROAD configuration and flow
script, `signoff/` the configuration, the locked limits and the pending list,
`doc/` the datasheet, model records, review table, failure notes and plots,
`tests/` the unit tests, their cases and the planted faults.
