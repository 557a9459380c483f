# Model records

Written by `make records` (jiatrimpa/records.py) from the model bench at tt, ss_hot and
ff_cold (`signoff sim signoff/jiatrimpa.toml model`, extracted jtp_out, other blocks
as schematics) and from the trim search deck at three temperatures on the tt netlist.
The noise floor is an estimate from .noise at the operating point, because ngspice has
no periodic noise analysis.

| Corner | Model P1dB dBm | Transistor P1dB dBm | Error dB | Model Psat dBm | Model efficiency % | Small-signal gain dB | Noise floor dBm/Hz |
|---|---|---|---|---|---|---|---|
| tt | 8.80 | 8.22 | 0.57 | 11.67 | 44.7 | 20.91 | -146.9 |
| ss_hot | 7.75 | 7.35 | 0.40 | 10.17 | 37.6 | 20.83 | -146.5 |
| ff_cold | 8.38 | 7.70 | 0.67 | 12.25 | 48.5 | 22.15 | -146.3 |

## AM-PM

Phase of the output at 3 dB compression against small signal (model).

| Corner | AM-PM at Psat, degrees |
|---|---|
| tt | +3.9 |
| ss_hot | +6.5 |
| ff_cold | +1.2 |

## Trim transfer

Iq at each code, trim search deck at tt, code 16 and the codes at the ends.

| Temperature C | Code 0 mA | Code 16 mA | Code 31 mA | I_u uA per code |
|---|---|---|---|---|
| -40 | 3.169 | 5.643 | 7.914 | 153.0 |
| 27 | 4.012 | 7.004 | 9.748 | 185.0 |
| 85 | 4.723 | 8.145 | 11.281 | 211.5 |
