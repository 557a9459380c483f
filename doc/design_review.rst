Design review of the plan
=========================

The plan was reviewed before design work by working concrete cases through it
(headroom, range, stability and start-up at the worst corner, the logic's
sequences, the CPU time of the longest run) and recomputing its budgets. Each
finding below was taken into the architecture. The last column names the test
or run that covers it, and the state of that check after the first cut at the
typical corner.

Serious findings
----------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - Gain at ss_hot. 64 fingers at 4 mA run near gm/ID 6, so S21 is about
       13.4 dB against 15 dB.
     - serious
     - 128 fingers at the same Iq (gm/ID near 9), a 10 mA driver, gains
       rebuilt from gm/ID with r_ds.
     - gain row at every corner (``sparam.gain_db``);
       ``make procedure`` prints both stage gains from the tables.
   * - R2
     - Psat at tt. 64 fingers need 0.55 to 0.6 V of gate swing for 25 mA,
       which the 1.8 V driver can't give, so Psat is about 9.6 dBm.
     - serious
     - 128 fingers, driver current from the Miller-inclusive input power.
     - psat and supply_power rows (``power.psat_dbm``,
       ``power.pdc_sat_mw``); ``make procedure`` against the power bench.
   * - R3
     - Coil model. Q = 10 as a series resistor puts 50 ohm in the choke's DC
       path and takes Psat to about 9.3 dBm.
     - serious
     - Series DC resistance of w0 L / 100 and a parallel loss resistance for
       Q = 10 at 850 MHz (``jtp_coil`` in ``benches/board.spice``).
     - psat and drain_efficiency rows; ``tests/test_coil.py`` checks Q and
       the DC resistance.
   * - R4
     - Trim window. The code multiplies the current, so the DAC corrects an
       untrimmed ratio of 0.727 to 1.667 only, and the replica's low V_DS
       shifts Iq by up to 29 %.
     - serious
     - Window restated as -24.5 % to +54 %. I_u set from the measured ratio
       of output to replica current. Weak-inversion reference.
     - trim bench prints ``iq_untrimmed_pct`` and ``code`` for every sample;
       iq_trim row.
   * - R5
     - Trim quantisation and a dead reference. A plain binary search can stop
       a whole step away, and a dead reference drives it to code 31 unseen.
     - serious
     - The search ends on the nearest code. Code 0 or 31 with more than half
       a step left fails, and so does a dead reference.
     - trim bench at every sample; ``tests/test_trim.py`` covers both
       failures on synthetic sweeps. The planted start-up fault
       (``tests/faults/ref_startup_dead.patch``) must fail startup_current.
   * - R6
     - Start-up under real enable sequences (en high through the ramp, en
       low for 1 us or 50 us).
     - serious
     - The start-up injector acts whenever nbias is low and holds no charge.
       The bench ramps both supply orders and drops en for 1 us and 50 us.
     - startup_time, startup_current and reference_settled rows
       (``benches/startup.spice``).

Minor findings
--------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - #
     - Failing case
     - Fix
     - Test or run
   * - M1
     - Disable under drive lifts the output gate through the coupling
       capacitor.
     - Pull-down at the output gate itself (``jtp_rep``).
     - whole bench prints ``idd_disable_peak_ma`` against ``idd_driven_ma``.
   * - M2
     - S-parameters on a dead bias still give a mu.
     - The sparam bench writes no Touchstone file when the operating point's
       Iq is more than 2 % from the trimmed transient's.
     - sparam bench (``iq_match_pct``).
   * - M3
     - DAC headroom at ss, -40 C and 1.62 V.
     - Long PMOS units steered between the output and a dump.
     - ss_cold corner of the trim and power benches.
   * - M4
     - Reference line sensitivity of 2.5 to 5 % over the 1.8 V rail.
     - Long channels or a cascoded core.
     - trim bench's supply grid (``iq_vdd18_pct``). Closed with F1 below.
   * - M5
     - Register read-back of the shift stages and unreset flops.
     - One clock, every flop reset, the shift register holds the latched
       word.
     - ``tests/test_trim_reg.py``; logic_bench and logic_reset rows (logic
       bench: a reference model over every code, read-back, random cycles
       with asynchronous resets, and a reset test from unknown inputs).
   * - M6
     - Im(Y22)/w as C_db counts C_gd twice.
     - C_gd = -Im(Y12)/w, C_db = Im(Y22 + Y12)/w.
     - ``tests/test_loadline.py`` two-port case.
   * - M7
     - Neighbouring windows agree while the bias is still settling.
     - Windows compared one feed time constant (16 cycles) apart, feed time
       constant under 20 cycles.
     - power bench (``power_post.py`` fails an unsettled level).
   * - M8
     - A DC-coupled 50 ohm source pulls the driver bias down.
     - On-chip input coupling, termination to the bias node.
     - sparam and power benches with the board's DC-coupled source.
   * - M9
     - Case labels of the load-line tables, and the knee at 25 mA.
     - Corrected in the plan.
     - ``tests/test_procedure.py`` against the closed forms of cases 1b,
       2b, 3b and 4b.
   * - M10
     - Drain peak at ff_cold past saturation is 0.45 V inside the limit.
     - The sweep runs past 3 dB compression at every corner.
     - drain_peak row.
   * - M11
     - mu near 1.01 at 3 GHz with a lossless-looking coil.
     - Coil model frozen, damping where ``|S22|`` nears 1.
     - stability row (``sparam.mu_min``).
   * - M12
     - Five bits give -40 % to +37.5 %, not +40 %.
     - Recorded as a deviation that five bits force.
     - This table.
   * - M13
     - CPU time of 20 samples of power-up transients.
     - One transient steps all 32 codes, a second the nine supply pairs.
     - CI time printed by ``.ci/run``.

Review of the first cut
-----------------------

The first cut at the typical corner was read and run through CI once more.
Each finding is closed by the run named beside it, which is
``signoff run signoff/jiatrimpa.toml`` with the drawn array at the close of
the corner work unless the row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - F1
     - iq_trim missed, 7.3 to 9.1 % over 60 samples. At a fixed code Iq
       moved 8.6 % over the 1.8 V rail and 7.1 % over the drain rail.
     - serious
     - Cascoded beta multiplier with LVT PMOS, DAC units copied off the
       reference's mirror with a cascode each, drain-supply compensation in
       jtp_rep.
     - trim bench, 60 samples: worst 1.99 % (ff_cold sample 18),
       ``iq_vdd18_pct`` at most 0.80 %, ``iq_vdd_pct`` at most 0.55 %.
   * - F2
     - P1dB 5.48 dBm at ss_hot and 0.47 dB of margin at tt.
     - serious
     - 160 fingers at 7 mA, from the drive sweep against Iq
       (``doc/failures.md``).
     - power bench: 7.21 dBm at ss_cold (worst), 8.28 dBm at tt;
       ``make drive-sweep``.
   * - F3
     - The ss_cold power sweep did not settle and gave no figure.
     - serious
     - Feed 0.9 kohm with a 10 pF replica bypass; windows one ss_cold time
       constant (30 cycles) apart (C1).
     - power bench at ss_cold: every level settles, P1dB 7.21 dBm.
   * - F4
     - 64 mV of carrier on the chip's 1.8 V rail, reference current up
       about 2 % under rated drive.
     - minor
     - 160 pF and 3 ohm damping branch in jtp_drv, 50 ohm and 50 pF filter
       on the supply of jtp_ref and jtp_dac.
     - whole bench (``iref_drive_pct``): -0.0002 % at ss_cold, at most
       0.0002 % in size at every corner.
   * - F5
     - H2 30.2 dBc at tt, 29.2 at ss_hot; drain peak 7.21 V at ff_cold.
     - minor
     - 18 nH (Q = 10 at 1.7 GHz) and 0.49 pF trap at the drain, shunt and
       series parts retuned for the drawn array, board frozen.
     - power bench: H2 at least 39.9 dB, drain peak 6.81 V at ff_cold;
       sparam bench: mu at least 1.104 from 100 MHz to 3 GHz.
   * - F6
     - S11 about -7 dB at 850 MHz, not printed.
     - minor
     - The sparam bench prints ``s11_db``.
     - sparam bench: -8.8 dB at ff_cold (worst) to -13.0 dB.

Review of the corner work
-------------------------

The changes of the corner work (160 fingers at 7 mA, the drain-supply
compensation, the faster feed and the drawn array) were reviewed in the same
way, with short ngspice runs on copies of the cells. No serious fault was
found.

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - #
     - Failing case
     - Fix
     - Test or run
   * - C1
     - The gate bias recovers with about 30 ns at ss_cold (26 cycles), but
       the power bench compared windows 16 cycles apart.
     - Windows 30 cycles apart in 60-cycle levels, comments corrected.
     - power bench at every corner, settling test unchanged.
   * - C2
     - The power sweep takes about 6 CPU minutes a corner and the whole
       bench up to 17 with the drawn array.
     - The trim grid holds each supply pair 2.5 us rather than 4 us. CI
       still took 2009 s, because signoff starts the benches in the order
       of the specification's rows, so the whole bench ran last. The whole
       bench is now judged 0.3 us into the drive, and the trim, startup and
       quiet stretches allow longer time steps (doc/failures.md).
     - ``.ci/run`` on a clean clone of the commit that shortened the runs:
       17 min 48 s, green.
   * - C3
     - The layout script sized its buses for 25 mA, against a 36.5 mA peak
       at ff_cold.
     - Buses sized for 40 mA (row buses 3 um, riser and source strap
       6 um).
     - ``signoff run signoff/jtp_out.toml``: drc, lvs and the replica ratio
       pass.
   * - C4
     - The compensation resistors used res_high_po at w = 0.5 um, a width
       that the PDK does not draw.
     - w = 0.35 um at l = 63.5 um, 64.1 kohm each as before.
     - trim bench (``iq_vdd_pct`` at most 0.55 % over 60 samples).

Review of the model, the logic and the flow
-------------------------------------------

The model, the register's benches and its flow were read back and run. The
model rows come from ``signoff sim signoff/jiatrimpa.toml model`` at all four
corners, the logic and flow rows from ``signoff sim`` of their benches, and
each is run again in CI.

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - #
     - Failing case
     - Fix
     - Test or run
   * - D1
     - A tuned-load model of the array alone gave P1dB 9.56 dBm at tt
       against 8.28 dBm on transistors. The driver's square law puts 13 %
       of second harmonic on the gate at -12 dBm, and the array mixes it
       into the fundamental.
     - The driver, the array and the replica as channels in a harmonic
       solution through the amplifier's small-signal responses at DC, f0,
       2 f0 and 3 f0, with the DC tables read through a bicubic spline.
     - model_p1db row at every corner in CI (four forms of the model in
       doc/failures.md).
   * - D6
     - Bilinear tables gave the model 0.18 dB of false gain expansion at
       ff_cold, so its 1 dB point came 1.66 dB above the transistors'.
     - Bicubic spline through the same tables.
     - ``tests/test_model.py`` (a square law on 20 mV steps holds its gain
       within 0.01 dB, against 0.13 dB bilinear); model_p1db row in CI.
   * - D2
     - The model's transistor check stepped 20 dB into its first level and
       judged it 30 cycles later; at ss_cold the level still moved 0.052 dB.
     - Check levels of 80 cycles, settling test unchanged.
     - model bench at ss_cold in CI: settled, 0.57 dB.
   * - D3
     - A slip in a block that the model does not hold as a channel must show
       in the model's row.
     - Planted fault: jtp_drv's bias bypass drawn at 0.2 pF in place of
       20 pF.
     - ``[[fault]]`` tests/faults/drv_bias_bypass.patch, which fails
       model_p1db (1.10 dB at tt in a ``signoff sim`` of the model bench).
   * - D4
     - The kit's fastest sky130_fd_sc_hd Liberty is 1.95 V, 30 mV short of
       the 1.98 V rail.
     - ff_n40C_1v95 for the fast corner, with ss_n40C_1v60 for the slow one
       (cold cells are the slower at 1.60 V); both named in flow/config.mk.
     - flow rows: no route violation, slack 0.999 ns slow and 0.309 ns fast,
       both set by hold, with the 5 % derate.
   * - D5
     - signoff rejects a ``cell`` on a command bench that reads no netlist,
       so the logic and flow benches carry none.
     - ``no_corners`` with its reason on each.
     - ``signoff run signoff/jiatrimpa.toml`` reads and runs both in CI.

Review of the second power setting
----------------------------------

The review of the plan's second power setting worked the low setting through
its corners, its mode changes and its budgets by hand; the review of the
corner work, the model and the logic gave G1 to G3 to the same issue. Each
row names the fix as built and the run that shows it closed. The CI figures
are from the clean-clone ``.ci/run`` of commit 7bdb91b.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 29 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - L1
     - The low setting's P1dB is set by the driver: with the Miller-inclusive
       gate (about 3.5 pF), 0 dBm at the load needs about 2.5 mA peak, 76 %
       of a 3.3 mA driver at tt and about 105 % at ss_cold.
     - serious
     - jtp_drv split into 45 fixed and 35 switched fingers; the fixed part
       sized from the gate's load with Miller and the power bench's driver
       current at 0 dBm out, which is 3.1 to 3.4 mA peak at every corner.
       The low bias scales with the trim code so that the driver's current
       holds over process (doc/failures.md, "Low driver: the supply row
       against the signal share").
     - low_p1db at every corner (worst 2.93 dBm at ss_hot); low_driver_share, at most
       60 % (worst 58.7 % at ss_hot); the power bench prints drv_0dbm_ma and
       drv_share_0dbm_pct in the low setting.
   * - L2
     - Extra replica fingers switched in their drains can't be switched on
       from vdd18 (threshold about 1.15 V against 0.88 V of drive), and low
       Iq would move about 6 % over the 1.8 V rail.
     - serious
     - The 16 low replica fingers are switched in their sources by an LVT
       switch with the full vdd18 drive, and the 4 fixed fingers have a
       matching switch that is always on (jtp_rep, jtp_out's src_fixed and
       src_low).
     - low_iq_trim over 20 mismatch samples at tt, ss_hot and ff_cold
       (worst 7.47 % at ss_hot, sample 18); the trim bench prints each rail's share of the low Iq
       (at most 0.59 % of the low Iq over 1.62 to 1.98 V and 2.41 % over 3.0 to 3.6 V).
   * - L3
     - Supply power: a PTAT driver sized for ss_cold runs about 5.9 mA at
       tt and puts the low setting near 21 mW against 20 mW.
     - serious
     - The low driver bias mixes PTAT and CTAT (V_GS / R) fingers in
       jtp_ref and holds within 10 % from -40 to 85 C; the unused driver
       fingers are off in their sources, not steered.
     - low_supply_power at tt (19.73 mW), printed at every corner;
       low_driver_bias (bias bench, at most 10 % over -40 to 85 C, worst
       4.71 % at ff_cold).
   * - L4
     - A change of setting steps the driver's drain: high to low the gate
       falls about 0.5 V, low to high the array draws about 30 mA.
     - minor
     - The switched part of the driver is turned off in its sources on the
       same edge as its load branch, from one inverter in jtp_drv, with
       ibias stepping in jtp_ref on the same register bit.
     - mode_switch (at most 2 us, worst 0.158 us at ff_cold) and mode_switch_drain
       (at most 7.5 V, worst 6.46 V at ff_cold) at every corner; the whole bench
       prints the array's peak current through each change (17.5 to 27.0 mA).
   * - L5
     - CPU time: a separate mode-change run would take about 15 minutes a
       corner, and low power sweeps add about 6 CPU minutes a corner.
     - serious
     - The setting changes inside the whole bench's drive and is judged on
       two windows within 0.6 us each way; one trim search serves both
       settings; the low trim grid reads five supply pairs, not nine.
     - .ci/run prints its time: 23 min 59 s on a clean clone, 8 cores.
   * - G1
     - ``make procedure`` printed the first array (128 fingers at 4 mA) and
       the README quoted it.
     - minor
     - The procedure takes 160 fingers at 7 mA and the driver's gate swing
       of 0.37 V; the README quotes its lines and gives the reason for
       250 ohm against its 197 ohm.
     - ``make procedure`` on the tables of ``make tables``, its lines quoted
       in the README, "Design procedure" (160 fingers at 7 mA, 197 ohm,
       12.8 dBm at the drain).
   * - G2
     - The power sweep reached 3 dB compression only on its last level at
       one crossing; a corner with less compression would give no figure.
     - minor
     - A coarse start and a longer range in each setting; every run prints
       how far it went past 3 dB compression, and sweep_reach and
       low_sweep_reach hold it to at least 2 dB.
     - sweep_reach (worst 5.34 dB at tt) and low_sweep_reach (worst 3.96 dB at tt) at
       every corner in CI; every crossing of ``make crossings`` in
       doc/crossings.md (least 2.95 dB in the high setting and 2.74 dB in the low one, both at ff_3v0_hot).
   * - G3
     - jiatrimpa/whole.py.orig was committed.
     - minor
     - Removed; patches apply only to copies.
     - ``git ls-files`` holds no ``*.orig`` file.

Review of the low setting as built
----------------------------------

The low setting as landed was read block by block against its clean-clone
CI (commit 7bdb91b) and its ``make crossings`` run. Every low row holds at
the four corners; these are the findings beyond that. B1 to B3 are open.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - B1
     - At ss_hot_rc_low, ss_cold_rc_low and ff_3v0_hot the low driver's
       peak signal current at 0 dBm out is 63.9 to 68.9 % of its bias,
       over the 60 % that L1 holds at the four corners; low P1dB holds at
       3.18 dBm or more.
     - serious
     - Open: the low bias follows the trim code, which carries the
       resistor corner and the array's threshold together, and at these
       crossings they part (code 10, about 5.2 mA). A driver bias that
       follows the driver's own process is the fix, not built.
     - ``make crossings`` (doc/crossings.md, with the notes of
       benches/crossings_notes.txt).
   * - B2
     - Two planted slips in the setting's switching are not caught by
       low_gain: the driver's source switch on in the low setting (10.56 dB
       at ss_hot) and its switched load closed (13.38 against 13.47 dB at
       tt).
     - serious
     - Open: the first is caught by low_supply_power (23.65 mW at tt), and
       a third slip, the driver-bias gate select swapped, by
       low_driver_bias on the bias bench. A short bench's row on the low
       driver's current is the fix, not built.
     - faults stage of CI; both misses listed in signoff/pending.
   * - B3
     - Thin margins: low_supply_power 0.27 mW, low_iq_trim 0.53 % (ss_hot,
       sample 18), low_driver_share 1.3 % (ss_hot); the 15 mW aim missed by
       4.7 mW.
     - minor
     - Open: the driver takes about 10.5 mW for the gate of all 160
       fingers with Miller (doc/failures.md).
     - CI's low rows (README, "Low setting").
   * - B4
     - jtp_ref's comment gave the bias's settling after a change of setting
       for groups of 1.5 fingers a code step, not the built groups of 3.
     - minor
     - Measured again and the comment replaced: 334 ns at code 0, 114 ns at
       code 7, 66 ns at code 27 and 55 ns at code 31, against 2 us.
     - ``signoff sim signoff/jiatrimpa.toml bias --corner tt --at code=N``
       for N = 0, 7, 16, 27 and 31, the driver's current read from
       bias_27.txt after the step at 4 us.


Ruggedness, the model's error of one sign and the start-up current
------------------------------------------------------------------

G4 to G6 came from the review of the corner work, the model and the logic,
and were closed with the ruggedness and load-pull work. The CI figures are
from the clean-clone ``.ci/run`` of commit b6a83fd (its spec stage; the low-setting trim target was moved after it).

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 29 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - G4
     - The model's 1 dB point lay above the transistors' at every corner of
       CI (0.40 to 0.71 dB), never below.
     - serious
     - The transistor check integrates by trapezoids (gear at 40 steps a
       cycle damped the network, 0.08 to 0.18 dB). The model gained the body
       effect of the array and the replica (0.26 to 0.69 dB of the error),
       the driver's bias diode as a fourth channel, the charges of the
       driver and the array, and five harmonics (doc/failures.md, "Model's
       1 dB point above the transistors'"). The model covers the low
       setting too.
     - model_p1db and model_low_p1db at every corner (0.12 to 0.21 dB in that CI run); the
       model bench at the four corners in both settings on commit c5ff1a9
       gave 0.12 to 0.21 dB.
   * - G5
     - Ruggedness was not verified: no bench drove the amplifier into a
       mismatched antenna or watched the drain in the first cycles of a
       burst.
     - serious
     - A ruggedness bench of bursts into a 3:1 mismatch at eight phases, 3
       dB past saturation, with a 3-cycle drive ramp, the shortest that
       holds the drain (the step is printed beside it), and ``make
       loadpull`` with the model beside the transistors (doc/loadpull.md).
     - ruggedness_drain_peak and ruggedness_ringdown at ff_cold
       (7.44 V and 1.2e-5 mV in that CI run; the step 8.08 V); stretch rows at tt and in the low setting; the planted
       detuned trap was caught by ruggedness_drain_peak in that run's
       faults stage.
   * - G6
     - When en rose, or vdd18 came up in 10 ns with en high, the array drew
       several times its Iq for a few hundred ns.
     - minor
     - The reference's start-up overshoot on pbias reached the replica
       through the DAC. The gate and replica pull-downs now hold for 0.36
       to 0.72 us after en rises (jtp_rep).
     - startup_inrush, at most 3 times Iq at every start (met at every corner in that CI run); the
       planted fault that wires the pull-downs back to the inverted enable
       was caught in that run's faults stage.
