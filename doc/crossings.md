# Crossings

This file is written by `make crossings` (jiatrimpa/crossings.py) from the
tables that `signoff sim` left for each crossing. Do not edit it by hand;
notes on misses come from benches/crossings_notes.txt.

## ss_3v6_cold

ss, 3.6 V and 1.98 V, -40 C, resistors and capacitors high.

Run: `signoff sim benches/crossings.toml power trim startup sparam --corner ss_3v6_cold`, in build/crossings/ss_3v6_cold.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| p1db | at least 6 | 8.1474 | dBm | ss_3v6_cold | 8.1474 | 8.1474 | met on the schematic |
| psat | at least 10 | 12.279 | dBm | ss_3v6_cold | 12.279 | 12.279 | met on the schematic |
| drain_efficiency | at least 30 | 43.642 | % | ss_3v6_cold | 43.642 | 43.642 | met on the schematic |
| gain | at least 15 | 22.531 | dB | ss_3v6_cold | 22.531 | 22.531 | met on the schematic |
| stability | at least 1 | 1.1087 |  | ss_3v6_cold | 1.1087 | 1.1087 | met on the schematic |
| supply_power | at most 70 | 58.756 | mW | ss_3v6_cold | 58.756 | 58.756 | met on the schematic |
| drain_peak | at most 7.5 | 6.7962 | V | ss_3v6_cold | 6.7962 | 6.7962 | met on the schematic |
| harmonic2 | at least 30 | 41.68 | dB | ss_3v6_cold | 41.68 | 41.68 | met on the schematic (stretch) |
| pae | at least 25 | 28.459 | % | ss_3v6_cold | 28.459 | 28.459 | met on the schematic (stretch) |
| startup_time | at most 20 | 0.4633 | us | ss_3v6_cold | 0.4633 | 0.4633 | met on the schematic |
| startup_current | at least 0.9, at most 1.1 | 1 |  | ss_3v6_cold | 1 | 1 | met on the schematic |
| reference_settled | at most 1 | 4.5067e-09 | % | ss_3v6_cold | 4.5067e-09 | 4.5067e-09 | met on the schematic |

## ss_3v6_hot

ss, 3.6 V and 1.98 V, 85 C, resistors and capacitors high.

Run: `signoff sim benches/crossings.toml power trim startup sparam --corner ss_3v6_hot`, in build/crossings/ss_3v6_hot.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| p1db | at least 6 | 9.0228 | dBm | ss_3v6_hot | 9.0228 | 9.0228 | met on the schematic |
| psat | at least 10 | 11.823 | dBm | ss_3v6_hot | 11.823 | 11.823 | met on the schematic |
| drain_efficiency | at least 30 | 39.053 | % | ss_3v6_hot | 39.053 | 39.053 | met on the schematic |
| gain | at least 15 | 21.583 | dB | ss_3v6_hot | 21.583 | 21.583 | met on the schematic |
| stability | at least 1 | 1.111 |  | ss_3v6_hot | 1.111 | 1.111 | met on the schematic |
| supply_power | at most 70 | 61.184 | mW | ss_3v6_hot | 61.184 | 61.184 | met on the schematic |
| drain_peak | at most 7.5 | 6.6837 | V | ss_3v6_hot | 6.6837 | 6.6837 | met on the schematic |
| harmonic2 | at least 30 | 41.357 | dB | ss_3v6_hot | 41.357 | 41.357 | met on the schematic (stretch) |
| pae | at least 25 | 24.546 | % | ss_3v6_hot | 24.546 | 24.546 | missed on the schematic (stretch) |
| startup_time | at most 20 | 0.53629 | us | ss_3v6_hot | 0.53629 | 0.53629 | met on the schematic |
| startup_current | at least 0.9, at most 1.1 | 1 |  | ss_3v6_hot | 1 | 1 | met on the schematic |
| reference_settled | at most 1 | 4.6099e-09 | % | ss_3v6_hot | 4.6099e-09 | 4.6099e-09 | met on the schematic |

## ff_3v0_hot

ff, 3 V and 1.62 V, 85 C, resistors and capacitors low.

Run: `signoff sim benches/crossings.toml power trim startup sparam --corner ff_3v0_hot`, in build/crossings/ff_3v0_hot.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| p1db | at least 6 | 7.9813 | dBm | ff_3v0_hot | 7.9813 | 7.9813 | met on the schematic |
| psat | at least 10 | 10.53 | dBm | ff_3v0_hot | 10.53 | 10.53 | met on the schematic |
| drain_efficiency | at least 30 | 39.605 | % | ff_3v0_hot | 39.605 | 39.605 | met on the schematic |
| gain | at least 15 | 17.557 | dB | ff_3v0_hot | 17.557 | 17.557 | met on the schematic |
| stability | at least 1 | 1.1086 |  | ff_3v0_hot | 1.1086 | 1.1086 | met on the schematic |
| supply_power | at most 70 | 47.662 | mW | ff_3v0_hot | 47.662 | 47.662 | met on the schematic |
| drain_peak | at most 7.5 | 5.5103 | V | ff_3v0_hot | 5.5103 | 5.5103 | met on the schematic |
| harmonic2 | at least 30 | 41.084 | dB | ff_3v0_hot | 41.084 | 41.084 | met on the schematic (stretch) |
| pae | at least 25 | 22.981 | % | ff_3v0_hot | 22.981 | 22.981 | missed on the schematic (stretch) |
| startup_time | at most 20 | 0.37667 | us | ff_3v0_hot | 0.37667 | 0.37667 | met on the schematic |
| startup_current | at least 0.9, at most 1.1 | 1 |  | ff_3v0_hot | 1 | 1 | met on the schematic |
| reference_settled | at most 1 | 2.3026e-09 | % | ff_3v0_hot | 2.3026e-09 | 2.3026e-09 | met on the schematic |

## sf_typ

sf, 3.3 V and 1.8 V, 27 C, resistors and capacitors typical.

Run: `signoff sim benches/crossings.toml power trim startup sparam --corner sf_typ`, in build/crossings/sf_typ.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| p1db | at least 6 | 8.2776 | dBm | sf_typ | 8.2776 | 8.2776 | met on the schematic |
| psat | at least 10 | 11.448 | dBm | sf_typ | 11.448 | 11.448 | met on the schematic |
| drain_efficiency | at least 30 | 42.064 | % | sf_typ | 42.064 | 42.064 | met on the schematic |
| gain | at least 15 | 20.93 | dB | sf_typ | 20.93 | 20.93 | met on the schematic |
| stability | at least 1 | 1.1097 |  | sf_typ | 1.1097 | 1.1097 | met on the schematic |
| supply_power | at most 70 | 53.188 | mW | sf_typ | 53.188 | 53.188 | met on the schematic |
| drain_peak | at most 7.5 | 6.2101 | V | sf_typ | 6.2101 | 6.2101 | met on the schematic |
| harmonic2 | at least 30 | 42.325 | dB | sf_typ | 42.325 | 42.325 | met on the schematic (stretch) |
| pae | at least 25 | 25.855 | % | sf_typ | 25.855 | 25.855 | met on the schematic (stretch) |
| startup_time | at most 20 | 0.45138 | us | sf_typ | 0.45138 | 0.45138 | met on the schematic |
| startup_current | at least 0.9, at most 1.1 | 1 |  | sf_typ | 1 | 1 | met on the schematic |
| reference_settled | at most 1 | 3.1981e-09 | % | sf_typ | 3.1981e-09 | 3.1981e-09 | met on the schematic |

## fs_typ

fs, 3.3 V and 1.8 V, 27 C, resistors and capacitors typical.

Run: `signoff sim benches/crossings.toml power trim startup sparam --corner fs_typ`, in build/crossings/fs_typ.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| p1db | at least 6 | 8.213 | dBm | fs_typ | 8.213 | 8.213 | met on the schematic |
| psat | at least 10 | 11.382 | dBm | fs_typ | 11.382 | 11.382 | met on the schematic |
| drain_efficiency | at least 30 | 41.818 | % | fs_typ | 41.818 | 41.818 | met on the schematic |
| gain | at least 15 | 20.853 | dB | fs_typ | 20.853 | 20.853 | met on the schematic |
| stability | at least 1 | 1.1081 |  | fs_typ | 1.1081 | 1.1081 | met on the schematic |
| supply_power | at most 70 | 53.336 | mW | fs_typ | 53.336 | 53.336 | met on the schematic |
| drain_peak | at most 7.5 | 6.2071 | V | fs_typ | 6.2071 | 6.2071 | met on the schematic |
| harmonic2 | at least 30 | 42.627 | dB | fs_typ | 42.627 | 42.627 | met on the schematic (stretch) |
| pae | at least 25 | 25.384 | % | fs_typ | 25.384 | 25.384 | met on the schematic (stretch) |
| startup_time | at most 20 | 0.5815 | us | fs_typ | 0.5815 | 0.5815 | met on the schematic |
| startup_current | at least 0.9, at most 1.1 | 1 |  | fs_typ | 1 | 1 | met on the schematic |
| reference_settled | at most 1 | 1.5892e-09 | % | fs_typ | 1.5892e-09 | 1.5892e-09 | met on the schematic |

## ff_cold_rc_high

ff, 3.6 V and 1.98 V, -40 C, resistors and capacitors high.

Run: `signoff sim benches/crossings.toml power trim startup sparam --corner ff_cold_rc_high`, in build/crossings/ff_cold_rc_high.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| p1db | at least 6 | 7.5395 | dBm | ff_cold_rc_high | 7.5395 | 7.5395 | met on the schematic |
| psat | at least 10 | 11.51 | dBm | ff_cold_rc_high | 11.51 | 11.51 | met on the schematic |
| drain_efficiency | at least 30 | 41.043 | % | ff_cold_rc_high | 41.043 | 41.043 | met on the schematic |
| gain | at least 15 | 23.412 | dB | ff_cold_rc_high | 23.412 | 23.412 | met on the schematic |
| stability | at least 1 | 1.1061 |  | ff_cold_rc_high | 1.1061 | 1.1061 | met on the schematic |
| supply_power | at most 70 | 54.031 | mW | ff_cold_rc_high | 54.031 | 54.031 | met on the schematic |
| drain_peak | at most 7.5 | 6.8077 | V | ff_cold_rc_high | 6.8077 | 6.8077 | met on the schematic |
| harmonic2 | at least 30 | 39.753 | dB | ff_cold_rc_high | 39.753 | 39.753 | met on the schematic (stretch) |
| pae | at least 25 | 25.977 | % | ff_cold_rc_high | 25.977 | 25.977 | met on the schematic (stretch) |
| startup_time | at most 20 | 0.50092 | us | ff_cold_rc_high | 0.50092 | 0.50092 | met on the schematic |
| startup_current | at least 0.9, at most 1.1 | 1 |  | ff_cold_rc_high | 1 | 1 | met on the schematic |
| reference_settled | at most 1 | 2.2885e-09 | % | ff_cold_rc_high | 2.2885e-09 | 2.2885e-09 | met on the schematic |

## ss_hot_rc_low

ss, 3 V and 1.62 V, 85 C, resistors and capacitors low.

Run: `signoff sim benches/crossings.toml power trim startup sparam --corner ss_hot_rc_low`, in build/crossings/ss_hot_rc_low.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| p1db | at least 6 | 7.2672 | dBm | ss_hot_rc_low | 7.2672 | 7.2672 | met on the schematic |
| psat | at least 10 | 10.051 | dBm | ss_hot_rc_low | 10.051 | 10.051 | met on the schematic |
| drain_efficiency | at least 30 | 36.484 | % | ss_hot_rc_low | 36.484 | 36.484 | met on the schematic |
| gain | at least 15 | 19.85 | dB | ss_hot_rc_low | 19.85 | 19.85 | met on the schematic |
| stability | at least 1 | 1.1092 |  | ss_hot_rc_low | 1.1092 | 1.1092 | met on the schematic |
| supply_power | at most 70 | 48.147 | mW | ss_hot_rc_low | 48.147 | 48.147 | met on the schematic |
| drain_peak | at most 7.5 | 5.5815 | V | ss_hot_rc_low | 5.5815 | 5.5815 | met on the schematic |
| harmonic2 | at least 30 | 41.129 | dB | ss_hot_rc_low | 41.129 | 41.129 | met on the schematic (stretch) |
| pae | at least 25 | 20.631 | % | ss_hot_rc_low | 20.631 | 20.631 | missed on the schematic (stretch) |
| startup_time | at most 20 | 0.3817 | us | ss_hot_rc_low | 0.3817 | 0.3817 | met on the schematic |
| startup_current | at least 0.9, at most 1.1 | 1 |  | ss_hot_rc_low | 1 | 1 | met on the schematic |
| reference_settled | at most 1 | 1.137e-09 | % | ss_hot_rc_low | 1.137e-09 | 1.137e-09 | met on the schematic |

## ss_cold_rc_low

ss, 3 V and 1.62 V, -40 C, resistors and capacitors low.

Run: `signoff sim benches/crossings.toml power trim startup sparam --corner ss_cold_rc_low`, in build/crossings/ss_cold_rc_low.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| p1db | at least 6 | 7.3343 | dBm | ss_cold_rc_low | 7.3343 | 7.3343 | met on the schematic |
| psat | at least 10 | 10.827 | dBm | ss_cold_rc_low | 10.827 | 10.827 | met on the schematic |
| drain_efficiency | at least 30 | 44.458 | % | ss_cold_rc_low | 44.458 | 44.458 | met on the schematic |
| gain | at least 15 | 20.883 | dB | ss_cold_rc_low | 20.883 | 20.883 | met on the schematic |
| stability | at least 1 | 1.1069 |  | ss_cold_rc_low | 1.1069 | 1.1069 | met on the schematic |
| supply_power | at most 70 | 45.201 | mW | ss_cold_rc_low | 45.201 | 45.201 | met on the schematic |
| drain_peak | at most 7.5 | 5.7305 | V | ss_cold_rc_low | 5.7305 | 5.7305 | met on the schematic |
| harmonic2 | at least 30 | 43.638 | dB | ss_cold_rc_low | 43.638 | 43.638 | met on the schematic (stretch) |
| pae | at least 25 | 26.383 | % | ss_cold_rc_low | 26.383 | 26.383 | met on the schematic (stretch) |
| startup_time | at most 20 | 0.526 | us | ss_cold_rc_low | 0.526 | 0.526 | met on the schematic |
| startup_current | at least 0.9, at most 1.1 | 1 |  | ss_cold_rc_low | 1 | 1 | met on the schematic |
| reference_settled | at most 1 | 4.9881e-09 | % | ss_cold_rc_low | 4.9881e-09 | 4.9881e-09 | met on the schematic |
