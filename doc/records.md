# Model records

Written by `make records` (jiatrimpa/records.py) from the model bench at tt, ss_hot and
ff_cold (`signoff sim signoff/jiatrimpa.toml model`, extracted jtp_out, other blocks
as schematics) and from the trim search deck at three temperatures on the tt netlist.
The noise floor is an estimate from .noise at the operating point, because ngspice has
no periodic noise analysis.

| Corner | Model P1dB dBm | Transistor P1dB dBm | Error dB | Model Psat dBm | Model efficiency % | Small-signal gain dB | Noise floor dBm/Hz |
|---|---|---|---|---|---|---|---|
| tt | 8.82 | 8.22 | 0.59 | 11.65 | 44.4 | 20.77 | -147.0 |
| ss_hot | 7.72 | 7.32 | 0.40 | 10.13 | 37.4 | 20.63 | -146.7 |
| ff_cold | 8.36 | 7.65 | 0.71 | 12.23 | 48.1 | 22.05 | -146.5 |

## AM-PM

Phase of the output at 3 dB compression against small signal (model).

| Corner | AM-PM at Psat, degrees |
|---|---|
| tt | +4.0 |
| ss_hot | +6.7 |
| ff_cold | +1.4 |

## Trim transfer

Iq at each code, trim search deck at tt, code 16 and the codes at the ends.

| Temperature C | Code 0 mA | Code 16 mA | Code 31 mA | I_u uA per code |
|---|---|---|---|---|
| -40 | 3.190 | 5.695 | 7.999 | 155.1 |
| 27 | 4.042 | 7.075 | 9.863 | 187.7 |
| 85 | 4.761 | 8.234 | 11.425 | 214.9 |
