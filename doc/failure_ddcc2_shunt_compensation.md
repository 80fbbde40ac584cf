# DDCC2 with shunt compensation distorts

We moved DDCC2's compensation off x2, as in DDCC1: the capacitor from the nulling resistor to x2
became a shunt from the same node to vssa (vssa rather than vdda, because na drives the NMOS sinks
whose sources sit on vssa). Cz was cut from 30 um square to 19.85 um square (about 0.8 pF) for the
smaller X node. The aim was to take the Miller capacitor's current out of the X2 current that Z2
copies.

## Runs

Extracted core, commit e499fe8 with the cells edited, out_buf as noted. Loop figures from
`signoff sim signoff/ocaqps.toml xloop --corner tt,ss_cold,ff_hot -j 2`, gain and lag from
`signoff sim signoff/apf_core.toml core`, terms from the supply-terms deck at ff_hot, distortion
from `signoff sim signoff/ocaqps.toml thd --corner ss_cold,ff_hot -j 2`.

| attempt | pm2 (deg) | Z2 loop margin (dB) | core gain tt, ss_cold (dB) | PSRR ff_hot fixed, derived (dB) | THD ss_cold, ff_hot (%) |
|---|---|---|---|---|---|
| Miller, 0.65 pF, 35 kohm (as built) | 68.2 to 78.0 | 0.86 to 0.90 | 19.86, 19.53 | 33.70, 29.89 | 0.62, 0.75 |
| shunt 2.5 pF, 35 kohm | X2 loop unstable, 13 to 16 MHz | -8.3 to -21.5 | 19.50, 19.22 | not run | not run |
| shunt 2.5 pF, 2.3 kohm | 62.1 to 63.9 | 0.91 | 19.68, 19.44 | 31.50, 37.44 | 1.20, 1.88 |
| shunt 1.8 pF, 4.6 kohm | 53.4 to 57.6 | 0.63 to 0.90 | 19.93, 19.71 | 32.16, 38.18 | 0.94, 1.52 |

The first two shunt runs used the old out_buf. The 1.8 pF run's distortion was taken with the
folded out_buf. The 2.5 pF, 2.3 kohm run read 1.20 and 1.88 % with either buffer.

## Cause

- With the nulling resistor at 35 kohm, its zero (1.8 MHz) left the loop gain flat above it, and
  the X2 loop crossed at 13 to 16 MHz without margin.
- With the shunt, the X2 loop's gain at 159 kHz is Gm gm_sink R2 / (w Cc), so it carries the
  sinks' transconductance, which follows the X2 current over the swing (25 uA plus or minus the
  9.5 uA that R2 takes at 200 mV). The tracking error of x2 then moves with the signal, and the
  Z2 loop multiplies it by nine. With Miller compensation the gain at 159 kHz is Gm / (w Cc) and
  holds over the swing. x2 alone read 1.56 % at ff_hot.
- The derived case gained 6 to 7 dB, as the trial edit had shown, but DDCC2's own X2/Z2 term rose
  from -58 to -42 dB at ff_hot, so the fixed case lost 2 dB.

## Fix

DDCC2 keeps its Miller compensation. The supply rejection is taken up by out_buf and the balance
MIMs instead (the note on supply terms). A shunt form would need sinks whose transconductance
holds over the swing, for example degenerated sinks with the X2 crossover raised to match, which
was not tried.
