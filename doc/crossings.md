# Crossings

This file is written by `make crossings` (jiatrimpa/crossings.py) from the
tables that `signoff sim` left for each crossing. Do not edit it by hand;
notes on misses come from benches/crossings_notes.txt.

## ss_3v6_cold

ss, 3.6 V and 1.98 V, -40 C, resistors and capacitors high.

Run: `signoff sim benches/crossings.toml power trim startup sparam --corner ss_3v6_cold`, in build/crossings/ss_3v6_cold.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| p1db | at least 6 | 8.0266 | dBm | ss_3v6_cold | 8.0266 | 8.0266 | met on the schematic |
| psat | at least 10 | 12.228 | dBm | ss_3v6_cold | 12.228 | 12.228 | met on the schematic |
| drain_efficiency | at least 30 | 43.499 | % | ss_3v6_cold | 43.499 | 43.499 | met on the schematic |
| gain | at least 15 | 22.361 | dB | ss_3v6_cold | 22.361 | 22.361 | met on the schematic |
| stability | at least 1 | 1.1106 |  | ss_3v6_cold | 1.1106 | 1.1106 | met on the schematic |
| supply_power | at most 70 | 58.262 | mW | ss_3v6_cold | 58.262 | 58.262 | met on the schematic |
| drain_peak | at most 7.5 | 6.8134 | V | ss_3v6_cold | 6.8134 | 6.8134 | met on the schematic |
| harmonic2 | at least 30 | 41.809 | dB | ss_3v6_cold | 41.809 | 41.809 | met on the schematic (stretch) |
| pae | at least 25 | 28.355 | % | ss_3v6_cold | 28.355 | 28.355 | met on the schematic (stretch) |
| startup_time | at most 20 | 0.63179 | us | ss_3v6_cold | 0.63179 | 0.63179 | met on the schematic |
| startup_current | at least 0.9, at most 1.1 | 1 |  | ss_3v6_cold | 1 | 1 | met on the schematic |
| reference_settled | at most 1 | 6.7613e-09 | % | ss_3v6_cold | 6.7613e-09 | 6.7613e-09 | met on the schematic |
| sweep_reach | at least 2 | 6.0911 | dB | ss_3v6_cold | 6.0911 | 6.0911 | met on the schematic |
| low_sweep_reach | at least 2 | 4.9111 | dB | ss_3v6_cold low=1 | 4.9111 | 4.9111 | met on the schematic |
| low_p1db | at least 0 | 8.7405 | dBm | ss_3v6_cold low=1 | 8.7405 | 8.7405 | met on the schematic |
| low_gain | at least 10 | 15.572 | dB | ss_3v6_cold low=1 | 15.572 | 15.572 | met on the schematic |
| low_stability | at least 1 | 1.1055 |  | ss_3v6_cold low=1 | 1.1055 | 1.1055 | met on the schematic |
| low_drain_peak | at most 7.5 | 6.0127 | V | ss_3v6_cold low=1 | 6.0127 | 6.0127 | met on the schematic |
| low_supply_power | at most 20 | 21.987 | mW | ss_3v6_cold low=1 | 21.987 | 21.987 | missed on the schematic |
| low_driver_share | at most 60 | 47.409 | % | ss_3v6_cold low=1 | 47.409 | 47.409 | met on the schematic |

low_supply_power: the row is specified at tt only; at 3.6 V and 1.98 V the same currents take more power.

## ss_3v6_hot

ss, 3.6 V and 1.98 V, 85 C, resistors and capacitors high.

Run: `signoff sim benches/crossings.toml power trim startup sparam --corner ss_3v6_hot`, in build/crossings/ss_3v6_hot.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| p1db | at least 6 | 8.9662 | dBm | ss_3v6_hot | 8.9662 | 8.9662 | met on the schematic |
| psat | at least 10 | 11.758 | dBm | ss_3v6_hot | 11.758 | 11.758 | met on the schematic |
| drain_efficiency | at least 30 | 38.594 | % | ss_3v6_hot | 38.594 | 38.594 | met on the schematic |
| gain | at least 15 | 21.386 | dB | ss_3v6_hot | 21.386 | 21.386 | met on the schematic |
| stability | at least 1 | 1.1111 |  | ss_3v6_hot | 1.1111 | 1.1111 | met on the schematic |
| supply_power | at most 70 | 60.807 | mW | ss_3v6_hot | 60.807 | 60.807 | met on the schematic |
| drain_peak | at most 7.5 | 6.7204 | V | ss_3v6_hot | 6.7204 | 6.7204 | met on the schematic |
| harmonic2 | at least 30 | 41.409 | dB | ss_3v6_hot | 41.409 | 41.409 | met on the schematic (stretch) |
| pae | at least 25 | 24.313 | % | ss_3v6_hot | 24.313 | 24.313 | missed on the schematic (stretch) |
| startup_time | at most 20 | 0.44751 | us | ss_3v6_hot | 0.44751 | 0.44751 | met on the schematic |
| startup_current | at least 0.9, at most 1.1 | 1 |  | ss_3v6_hot | 1 | 1 | met on the schematic |
| reference_settled | at most 1 | 3.0738e-09 | % | ss_3v6_hot | 3.0738e-09 | 3.0738e-09 | met on the schematic |
| sweep_reach | at least 2 | 5.5909 | dB | ss_3v6_hot | 5.5909 | 5.5909 | met on the schematic |
| low_sweep_reach | at least 2 | 5.1632 | dB | ss_3v6_hot low=1 | 5.1632 | 5.1632 | met on the schematic |
| low_p1db | at least 0 | 5.973 | dBm | ss_3v6_hot low=1 | 5.973 | 5.973 | met on the schematic |
| low_gain | at least 10 | 14.127 | dB | ss_3v6_hot low=1 | 14.127 | 14.127 | met on the schematic |
| low_stability | at least 1 | 1.1066 |  | ss_3v6_hot low=1 | 1.1066 | 1.1066 | met on the schematic |
| low_drain_peak | at most 7.5 | 5.6782 | V | ss_3v6_hot low=1 | 5.6782 | 5.6782 | met on the schematic |
| low_supply_power | at most 20 | 22.921 | mW | ss_3v6_hot low=1 | 22.921 | 22.921 | missed on the schematic |
| low_driver_share | at most 60 | 52.308 | % | ss_3v6_hot low=1 | 52.308 | 52.308 | met on the schematic |

low_supply_power: the row is specified at tt only; at 3.6 V and 1.98 V the same currents take more power.

## ff_3v0_hot

ff, 3 V and 1.62 V, 85 C, resistors and capacitors low.

Run: `signoff sim benches/crossings.toml power trim startup sparam --corner ff_3v0_hot`, in build/crossings/ff_3v0_hot.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| p1db | at least 6 | 7.9653 | dBm | ff_3v0_hot | 7.9653 | 7.9653 | met on the schematic |
| psat | at least 10 | 10.491 | dBm | ff_3v0_hot | 10.491 | 10.491 | met on the schematic |
| drain_efficiency | at least 30 | 39.002 | % | ff_3v0_hot | 39.002 | 39.002 | met on the schematic |
| gain | at least 15 | 17.464 | dB | ff_3v0_hot | 17.464 | 17.464 | met on the schematic |
| stability | at least 1 | 1.1104 |  | ff_3v0_hot | 1.1104 | 1.1104 | met on the schematic |
| supply_power | at most 70 | 47.593 | mW | ff_3v0_hot | 47.593 | 47.593 | met on the schematic |
| drain_peak | at most 7.5 | 5.637 | V | ff_3v0_hot | 5.637 | 5.637 | met on the schematic |
| harmonic2 | at least 30 | 41.082 | dB | ff_3v0_hot | 41.082 | 41.082 | met on the schematic (stretch) |
| pae | at least 25 | 22.794 | % | ff_3v0_hot | 22.794 | 22.794 | missed on the schematic (stretch) |
| startup_time | at most 20 | 0.48643 | us | ff_3v0_hot | 0.48643 | 0.48643 | met on the schematic |
| startup_current | at least 0.9, at most 1.1 | 1 |  | ff_3v0_hot | 1 | 1 | met on the schematic |
| reference_settled | at most 1 | 5.7575e-09 | % | ff_3v0_hot | 5.7575e-09 | 5.7575e-09 | met on the schematic |
| sweep_reach | at least 2 | 2.9486 | dB | ff_3v0_hot | 2.9486 | 2.9486 | met on the schematic |
| low_sweep_reach | at least 2 | 2.7427 | dB | ff_3v0_hot low=1 | 2.7427 | 2.7427 | met on the schematic |
| low_p1db | at least 0 | 3.1836 | dBm | ff_3v0_hot low=1 | 3.1836 | 3.1836 | met on the schematic |
| low_gain | at least 10 | 10.605 | dB | ff_3v0_hot low=1 | 10.605 | 10.605 | met on the schematic |
| low_stability | at least 1 | 1.1131 |  | ff_3v0_hot low=1 | 1.1131 | 1.1131 | met on the schematic |
| low_drain_peak | at most 7.5 | 4.7752 | V | ff_3v0_hot low=1 | 4.7752 | 4.7752 | met on the schematic |
| low_supply_power | at most 20 | 17.274 | mW | ff_3v0_hot low=1 | 17.274 | 17.274 | met on the schematic |
| low_driver_share | at most 60 | 68.838 | % | ff_3v0_hot low=1 | 68.838 | 68.838 | missed on the schematic |

low_driver_share: not mended: code 10 at 1.62 V and 85 C gives the driver 5.15 mA, and the low gain at 1.62 V asks more signal current; low_p1db holds at 3.18 dBm.

## sf_typ

sf, 3.3 V and 1.8 V, 27 C, resistors and capacitors typical.

Run: `signoff sim benches/crossings.toml power trim startup sparam --corner sf_typ`, in build/crossings/sf_typ.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| p1db | at least 6 | 8.277 | dBm | sf_typ | 8.277 | 8.277 | met on the schematic |
| psat | at least 10 | 11.422 | dBm | sf_typ | 11.422 | 11.422 | met on the schematic |
| drain_efficiency | at least 30 | 41.672 | % | sf_typ | 41.672 | 41.672 | met on the schematic |
| gain | at least 15 | 20.799 | dB | sf_typ | 20.799 | 20.799 | met on the schematic |
| stability | at least 1 | 1.1112 |  | sf_typ | 1.1112 | 1.1112 | met on the schematic |
| supply_power | at most 70 | 53.059 | mW | sf_typ | 53.059 | 53.059 | met on the schematic |
| drain_peak | at most 7.5 | 6.2635 | V | sf_typ | 6.2635 | 6.2635 | met on the schematic |
| harmonic2 | at least 30 | 42.378 | dB | sf_typ | 42.378 | 42.378 | met on the schematic (stretch) |
| pae | at least 25 | 25.751 | % | sf_typ | 25.751 | 25.751 | met on the schematic (stretch) |
| startup_time | at most 20 | 0.39843 | us | sf_typ | 0.39843 | 0.39843 | met on the schematic |
| startup_current | at least 0.9, at most 1.1 | 1 |  | sf_typ | 1 | 1 | met on the schematic |
| reference_settled | at most 1 | 4.7981e-09 | % | sf_typ | 4.7981e-09 | 4.7981e-09 | met on the schematic |
| sweep_reach | at least 2 | 5.342 | dB | sf_typ | 5.342 | 5.342 | met on the schematic |
| low_sweep_reach | at least 2 | 3.6947 | dB | sf_typ low=1 | 3.6947 | 3.6947 | met on the schematic |
| low_p1db | at least 0 | 6.682 | dBm | sf_typ low=1 | 6.682 | 6.682 | met on the schematic |
| low_gain | at least 10 | 13.298 | dB | sf_typ low=1 | 13.298 | 13.298 | met on the schematic |
| low_stability | at least 1 | 1.1103 |  | sf_typ low=1 | 1.1103 | 1.1103 | met on the schematic |
| low_drain_peak | at most 7.5 | 5.4176 | V | sf_typ low=1 | 5.4176 | 5.4176 | met on the schematic |
| low_supply_power | at most 20 | 19.063 | mW | sf_typ low=1 | 19.063 | 19.063 | met on the schematic |
| low_driver_share | at most 60 | 59.596 | % | sf_typ low=1 | 59.596 | 59.596 | met on the schematic |

## fs_typ

fs, 3.3 V and 1.8 V, 27 C, resistors and capacitors typical.

Run: `signoff sim benches/crossings.toml power trim startup sparam --corner fs_typ`, in build/crossings/fs_typ.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| p1db | at least 6 | 8.2112 | dBm | fs_typ | 8.2112 | 8.2112 | met on the schematic |
| psat | at least 10 | 11.35 | dBm | fs_typ | 11.35 | 11.35 | met on the schematic |
| drain_efficiency | at least 30 | 41.287 | % | fs_typ | 41.287 | 41.287 | met on the schematic |
| gain | at least 15 | 20.721 | dB | fs_typ | 20.721 | 20.721 | met on the schematic |
| stability | at least 1 | 1.1099 |  | fs_typ | 1.1099 | 1.1099 | met on the schematic |
| supply_power | at most 70 | 53.299 | mW | fs_typ | 53.299 | 53.299 | met on the schematic |
| drain_peak | at most 7.5 | 6.2573 | V | fs_typ | 6.2573 | 6.2573 | met on the schematic |
| harmonic2 | at least 30 | 42.656 | dB | fs_typ | 42.656 | 42.656 | met on the schematic (stretch) |
| pae | at least 25 | 25.205 | % | fs_typ | 25.205 | 25.205 | met on the schematic (stretch) |
| startup_time | at most 20 | 0.48132 | us | fs_typ | 0.48132 | 0.48132 | met on the schematic |
| startup_current | at least 0.9, at most 1.1 | 1 |  | fs_typ | 1 | 1 | met on the schematic |
| reference_settled | at most 1 | 4.7684e-09 | % | fs_typ | 4.7684e-09 | 4.7684e-09 | met on the schematic |
| sweep_reach | at least 2 | 5.3351 | dB | fs_typ | 5.3351 | 5.3351 | met on the schematic |
| low_sweep_reach | at least 2 | 4.0552 | dB | fs_typ low=1 | 4.0552 | 4.0552 | met on the schematic |
| low_p1db | at least 0 | 6.6536 | dBm | fs_typ low=1 | 6.6536 | 6.6536 | met on the schematic |
| low_gain | at least 10 | 13.439 | dB | fs_typ low=1 | 13.439 | 13.439 | met on the schematic |
| low_stability | at least 1 | 1.1082 |  | fs_typ low=1 | 1.1082 | 1.1082 | met on the schematic |
| low_drain_peak | at most 7.5 | 5.3857 | V | fs_typ low=1 | 5.3857 | 5.3857 | met on the schematic |
| low_supply_power | at most 20 | 20.052 | mW | fs_typ low=1 | 20.052 | 20.052 | missed on the schematic |
| low_driver_share | at most 60 | 55.324 | % | fs_typ low=1 | 55.324 | 55.324 | met on the schematic |

low_supply_power: the row is specified at tt only (3.3 V, 1.8 V, 27 C); at this crossing it is printed, 0.05 mW over.

## ff_cold_rc_high

ff, 3.6 V and 1.98 V, -40 C, resistors and capacitors high.

Run: `signoff sim benches/crossings.toml power trim startup sparam --corner ff_cold_rc_high`, in build/crossings/ff_cold_rc_high.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| p1db | at least 6 | 7.4292 | dBm | ff_cold_rc_high | 7.4292 | 7.4292 | met on the schematic |
| psat | at least 10 | 11.407 | dBm | ff_cold_rc_high | 11.407 | 11.407 | met on the schematic |
| drain_efficiency | at least 30 | 40.491 | % | ff_cold_rc_high | 40.491 | 40.491 | met on the schematic |
| gain | at least 15 | 23.267 | dB | ff_cold_rc_high | 23.267 | 23.267 | met on the schematic |
| stability | at least 1 | 1.1082 |  | ff_cold_rc_high | 1.1082 | 1.1082 | met on the schematic |
| supply_power | at most 70 | 53.546 | mW | ff_cold_rc_high | 53.546 | 53.546 | met on the schematic |
| drain_peak | at most 7.5 | 6.8153 | V | ff_cold_rc_high | 6.8153 | 6.8153 | met on the schematic |
| harmonic2 | at least 30 | 39.905 | dB | ff_cold_rc_high | 39.905 | 39.905 | met on the schematic (stretch) |
| pae | at least 25 | 25.589 | % | ff_cold_rc_high | 25.589 | 25.589 | met on the schematic (stretch) |
| startup_time | at most 20 | 0.66839 | us | ff_cold_rc_high | 0.66839 | 0.66839 | met on the schematic |
| startup_current | at least 0.9, at most 1.1 | 1 |  | ff_cold_rc_high | 1 | 1 | met on the schematic |
| reference_settled | at most 1 | 2.2888e-09 | % | ff_cold_rc_high | 2.2888e-09 | 2.2888e-09 | met on the schematic |
| sweep_reach | at least 2 | 7.8142 | dB | ff_cold_rc_high | 7.8142 | 7.8142 | met on the schematic |
| low_sweep_reach | at least 2 | 5.7088 | dB | ff_cold_rc_high low=1 | 5.7088 | 5.7088 | met on the schematic |
| low_p1db | at least 0 | 7.2418 | dBm | ff_cold_rc_high low=1 | 7.2418 | 7.2418 | met on the schematic |
| low_gain | at least 10 | 16.02 | dB | ff_cold_rc_high low=1 | 16.02 | 16.02 | met on the schematic |
| low_stability | at least 1 | 1.1082 |  | ff_cold_rc_high low=1 | 1.1082 | 1.1082 | met on the schematic |
| low_drain_peak | at most 7.5 | 5.9985 | V | ff_cold_rc_high low=1 | 5.9985 | 5.9985 | met on the schematic |
| low_supply_power | at most 20 | 21.57 | mW | ff_cold_rc_high low=1 | 21.57 | 21.57 | missed on the schematic |
| low_driver_share | at most 60 | 49.091 | % | ff_cold_rc_high low=1 | 49.091 | 49.091 | met on the schematic |

low_supply_power: the row is specified at tt only; at 3.6 V and 1.98 V the same currents take more power.

## ss_hot_rc_low

ss, 3 V and 1.62 V, 85 C, resistors and capacitors low.

Run: `signoff sim benches/crossings.toml power trim startup sparam --corner ss_hot_rc_low`, in build/crossings/ss_hot_rc_low.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| p1db | at least 6 | 7.1805 | dBm | ss_hot_rc_low | 7.1805 | 7.1805 | met on the schematic |
| psat | at least 10 | 9.9562 | dBm | ss_hot_rc_low | 9.9562 | 9.9562 | missed on the schematic |
| drain_efficiency | at least 30 | 36.077 | % | ss_hot_rc_low | 36.077 | 36.077 | met on the schematic |
| gain | at least 15 | 19.652 | dB | ss_hot_rc_low | 19.652 | 19.652 | met on the schematic |
| stability | at least 1 | 1.1112 |  | ss_hot_rc_low | 1.1112 | 1.1112 | met on the schematic |
| supply_power | at most 70 | 47.421 | mW | ss_hot_rc_low | 47.421 | 47.421 | met on the schematic |
| drain_peak | at most 7.5 | 5.6558 | V | ss_hot_rc_low | 5.6558 | 5.6558 | met on the schematic |
| harmonic2 | at least 30 | 41.021 | dB | ss_hot_rc_low | 41.021 | 41.021 | met on the schematic (stretch) |
| pae | at least 25 | 20.477 | % | ss_hot_rc_low | 20.477 | 20.477 | missed on the schematic (stretch) |
| startup_time | at most 20 | 0.50326 | us | ss_hot_rc_low | 0.50326 | 0.50326 | met on the schematic |
| startup_current | at least 0.9, at most 1.1 | 1 |  | ss_hot_rc_low | 1 | 1 | met on the schematic |
| reference_settled | at most 1 | 5.3099e-09 | % | ss_hot_rc_low | 5.3099e-09 | 5.3099e-09 | met on the schematic |
| sweep_reach | at least 2 | 5.6638 | dB | ss_hot_rc_low | 5.6638 | 5.6638 | met on the schematic |
| low_sweep_reach | at least 2 | 3.3388 | dB | ss_hot_rc_low low=1 | 3.3388 | 3.3388 | met on the schematic |
| low_p1db | at least 0 | 4.5125 | dBm | ss_hot_rc_low low=1 | 4.5125 | 4.5125 | met on the schematic |
| low_gain | at least 10 | 11.352 | dB | ss_hot_rc_low low=1 | 11.352 | 11.352 | met on the schematic |
| low_stability | at least 1 | 1.1071 |  | ss_hot_rc_low low=1 | 1.1071 | 1.1071 | met on the schematic |
| low_drain_peak | at most 7.5 | 4.773 | V | ss_hot_rc_low low=1 | 4.773 | 4.773 | met on the schematic |
| low_supply_power | at most 20 | 17.225 | mW | ss_hot_rc_low low=1 | 17.225 | 17.225 | met on the schematic |
| low_driver_share | at most 60 | 68.891 | % | ss_hot_rc_low low=1 | 68.891 | 68.891 | missed on the schematic |

psat: the row is specified at tt only; 9.96 dBm here.

low_driver_share: not mended: low resistors trim to code 10, so the code-scaled low bias gives the driver 5.23 mA where the slow array needs about 3.6 mA peak at 0 dBm out; the code carries the resistor corner and the array's threshold together, and here they part (doc/failures.md, "Low driver: the supply row against the signal share"). low_p1db holds at 4.51 dBm.

## ss_cold_rc_low

ss, 3 V and 1.62 V, -40 C, resistors and capacitors low.

Run: `signoff sim benches/crossings.toml power trim startup sparam --corner ss_cold_rc_low`, in build/crossings/ss_cold_rc_low.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| p1db | at least 6 | 7.2217 | dBm | ss_cold_rc_low | 7.2217 | 7.2217 | met on the schematic |
| psat | at least 10 | 10.768 | dBm | ss_cold_rc_low | 10.768 | 10.768 | met on the schematic |
| drain_efficiency | at least 30 | 44.307 | % | ss_cold_rc_low | 44.307 | 44.307 | met on the schematic |
| gain | at least 15 | 20.72 | dB | ss_cold_rc_low | 20.72 | 20.72 | met on the schematic |
| stability | at least 1 | 1.1091 |  | ss_cold_rc_low | 1.1091 | 1.1091 | met on the schematic |
| supply_power | at most 70 | 44.601 | mW | ss_cold_rc_low | 44.601 | 44.601 | met on the schematic |
| drain_peak | at most 7.5 | 5.7705 | V | ss_cold_rc_low | 5.7705 | 5.7705 | met on the schematic |
| harmonic2 | at least 30 | 43.523 | dB | ss_cold_rc_low | 43.523 | 43.523 | met on the schematic (stretch) |
| pae | at least 25 | 26.366 | % | ss_cold_rc_low | 26.366 | 26.366 | met on the schematic (stretch) |
| startup_time | at most 20 | 0.60664 | us | ss_cold_rc_low | 0.60664 | 0.60664 | met on the schematic |
| startup_current | at least 0.9, at most 1.1 | 1 |  | ss_cold_rc_low | 1 | 1 | met on the schematic |
| reference_settled | at most 1 | 3.3265e-09 | % | ss_cold_rc_low | 3.3265e-09 | 3.3265e-09 | met on the schematic |
| sweep_reach | at least 2 | 5.9165 | dB | ss_cold_rc_low | 5.9165 | 5.9165 | met on the schematic |
| low_sweep_reach | at least 2 | 3.3061 | dB | ss_cold_rc_low low=1 | 3.3061 | 3.3061 | met on the schematic |
| low_p1db | at least 0 | 6.9624 | dBm | ss_cold_rc_low low=1 | 6.9624 | 6.9624 | met on the schematic |
| low_gain | at least 10 | 12.751 | dB | ss_cold_rc_low low=1 | 12.751 | 12.751 | met on the schematic |
| low_stability | at least 1 | 1.108 |  | ss_cold_rc_low low=1 | 1.108 | 1.108 | met on the schematic |
| low_drain_peak | at most 7.5 | 5.0382 | V | ss_cold_rc_low low=1 | 5.0382 | 5.0382 | met on the schematic |
| low_supply_power | at most 20 | 16.242 | mW | ss_cold_rc_low low=1 | 16.242 | 16.242 | met on the schematic |
| low_driver_share | at most 60 | 63.901 | % | ss_cold_rc_low low=1 | 63.901 | 63.901 | missed on the schematic |

low_driver_share: not mended: as at ss_hot_rc_low, code 10 and 5.22 mA of driver current; low_p1db holds at 6.96 dBm.
