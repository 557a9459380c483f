| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| small-signal \|S21\| at 850 MHz from a 50 ohm source into 50 ohms | at least 15 | 22.153 | dB |
