# Pushing: the filtered tail no longer offsets the tank's own pushing

## What failed

The stretch row pushing (at most 30 MHz/V) read 24 to 26.5 MHz/V at every corner before the tail's gate was filtered. With the filtered tail of vco_tail the pushing bench reads 50.4 MHz/V at ff_hot (1.98 V stepped to 1.88 V, extracted core), while tt and ss_cold stay under 30.

## Cause

Runs at ff_hot of a copy of `benches/pushing.sp` whose supply sits at a fixed voltage from the start (schematic, code 3, frequency over 100 to 130 ns, not committed), at 1.98 V and 1.88 V:

| vco_tail and vco_matrix | Static pushing (MHz/V) |
|---|---|
| this tree | 41 |
| the tail of 52227e8 (l = 0.5 um, no filter), this matrix | 29 |
| this tail, the matrix of 52227e8 | 40 |

The matrix's resizing changed nothing. The old tail's output, at l = 0.5 um, carried more current as the supply and its drain rose, and the frequency falls with the tail current (-26.7 MHz/mA at tt), which cancelled about 12 MHz/V of the tank's own pushing. The new output, at l = 1.5 um for its flicker, is a stiffer source: its drain moves 6 mV for the 0.1 V step against 37 mV before.

Two smaller parts add to the bench's figure at ff_hot:
- At ff_hot the bench's window before the step (70 to 100 ns) is not settled. The tail's gate is still charging through the bypass, and the frequency falls by 1.5 MHz from 70 to 100 ns at a fixed supply, which the bench reads as about 10 MHz/V of pushing.
- The extracted run at a fixed 1.88 V read 2.5858 GHz after 100 ns, and the stepped run read 2.5863 GHz over 130 to 160 ns, so the step itself leaves no lasting disturbance through the filter.

## Attempts

1. The runs above, which place the cause in the tail and not in the matrix or the bench alone.
2. A resistor of about 66 kohm from vdd to the mirror's diode (a 70 um bar of high_po), with the output cut to 56 fingers to keep 3.2 mA, adds 0.42 mA/V of tail current. It brought the static pushing at ff_hot to 24 MHz/V on the schematic. It was not built: its current reaches the output gate through the gate filter, whose time constant is 13 us, so a supply step of the bench (read 30 to 60 ns after it) would still see the uncompensated 41 MHz/V, and the tail's current would then depend on the supply at every corner.

## Status

Not mended. pushing is a stretch row and gates nothing; it stands in signoff/pending as a stretch miss at ff_hot with its figure. A compensation that acts within nanoseconds must reach the tail without passing the filter, which would bring back the unfiltered noise that D7 removed.
