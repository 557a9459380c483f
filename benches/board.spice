* jiatrimpa application circuit

* Q = 10 coil
* The loss is split so that the DC path keeps only w0 L / 100 in series, as a
* wound coil does. The parallel resistor then sets Q = 10 at 850 MHz.
.subckt jtp_coil a b params: l=10n f0=850e6 q=10
.param xl = {2*3.141592653589793*f0*l}
.param rs = {xl/100}
.param rp = {(rs*rs + xl*xl)/(xl/q - rs)}
lcoil a mid {l}
rseries mid b {rs}
rloss a b {rp}
.ends jtp_coil

* application circuit around the core
* Core pins chip_vdd18 and chip_vss are exposed for the on-chip trim register.
.subckt jtp_board vdd vdd18 gnd en low t0 t1 t2 t3 t4 rfin out drain chip_vdd18 chip_vss
+ params: lchoke=100n cshunt=0.29p lseries=21.6n cblock=100p ltrap=18n ctrap=0.49p

xcore chip_vdd18 chip_vss en low t0 t1 t2 t3 t4 chip_rfin core_drain chip_src jtp_core

* pads
cpadin chip_rfin chip_vss 0.15p
cpadout chip_drain chip_vss 0.15p
rin rfin chip_rfin 1m
rout drain chip_drain 1m

* drain current probe, for the load-line
vdrain chip_drain core_drain 0

* supply bonds
lb18 vdd18 b18 1n
rb18 b18 chip_vdd18 0.1
lbss gnd bss 1n
rbss bss chip_vss 0.1

* source downbond
lsrc chip_src gnd 0.5n

* tuned network
* The channel must see about 250 ohm, real, at 850 MHz. The shunt capacitance
* is set against the extracted array's C_gd, C_db and wiring (0.51 pF at Iq,
* AC run of the extracted jtp_out at tt) and against the trap, which below its
* resonance looks like 4/3 of ctrap (0.65 pF). Taking the channel current as
* the terminal current less the C_gd and C_db currents, the power bench gives
* 256 ohm with under 3.5 ohm of reactance at tt and ff_cold, over levels 20 to 30.
xchoke vdd drain jtp_coil l={lchoke}
cshunt drain gnd {cshunt}
xseries drain mid jtp_coil l={lseries}
cblock mid out {cblock}

* second-harmonic trap, 18 nH and 0.49 pF at 1.7 GHz
* The coil's Q = 10 is set at 1.7 GHz, where the trap works, because its loss
* there (19 ohm) is what the drain sees at 2 f0 in place of about 78 ohm.
* Near 850 MHz the same coil's Q is close to 15 and the trap costs about 2 %
* of the output. A smaller coil shorts 2 f0 better but needs more capacitance
* than the match leaves, and with 15 nH the trap and the shunt capacitance
* resonate at 2.4 GHz, close to 3 f0 (ff_cold drain peak 6.89 V against 6.81 V).
xtrap drain trap jtp_coil l={ltrap} f0=1.7e9
ctrap trap gnd {ctrap}

.ends jtp_board

* 50 ohm source and load
* The bench drives the open-circuit voltage on drive.
.subckt jtp_source drive rfin
rsource drive rfin 50
.ends jtp_source

.subckt jtp_load out gnd
rload out gnd 50
.ends jtp_load
