# Model records

Written by `make records` (jiatrimpa/records.py) from the model bench at tt, ss_hot and
ff_cold (`signoff sim signoff/jiatrimpa.toml model`, extracted jtp_out, other blocks
as schematics) and from the trim search deck at three temperatures on the tt netlist.
The noise floor is an estimate from .noise at the operating point, because ngspice has
no periodic noise analysis.

| Corner | Model P1dB dBm | Transistor P1dB dBm | Error dB | Model Psat dBm | Model efficiency % | Small-signal gain dB | Noise floor dBm/Hz |
|---|---|---|---|---|---|---|---|
| tt | 8.46 | 8.22 | 0.24 | 11.61 | 44.4 | 20.90 | -146.9 |
| ss_hot | 8.03 | 7.35 | 0.69 | 10.26 | 38.4 | 20.85 | -146.5 |
| ff_cold | 9.38 | 7.72 | 1.66 | 12.50 | 51.5 | 22.19 | -146.3 |

## AM-PM

Phase of the output at 3 dB compression against small signal (model).

| Corner | AM-PM at Psat, degrees |
|---|---|
| tt | +3.6 |
| ss_hot | +6.6 |
| ff_cold | +1.7 |

## Trim transfer

Iq at each code, trim search deck at tt, code 16 and the codes at the ends.

| Temperature C | Code 0 mA | Code 16 mA | Code 31 mA | I_u uA per code |
|---|---|---|---|---|
| -40 | 3.169 | 5.643 | 7.914 | 153.0 |
| 27 | 4.012 | 7.004 | 9.748 | 185.0 |
| 85 | 4.723 | 8.145 | 11.281 | 211.5 |
