| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| small-signal \|S21\| at 850 MHz from a 50 ohm source into 50 ohms | at least 15 | 22.153 | dB | sf_typ | 22.153 | 22.153 | met on the schematic |
| least Edwards-Sinsky mu from 100 MHz to 3 GHz, extracted core | at least 1 | 0.982 |  | sf_typ | 0.982 | 0.982 | missed on the schematic |
