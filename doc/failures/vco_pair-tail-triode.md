# vco_pair: tail in triode at ss_cold

## What failed

With both pairs DC cross-coupled, the pair at rest held the tail node at 51 mV at ss_cold and drew 1.56 mA where the mirror asks for 3.2 mA. The current then followed the supply and the process instead of iref. The pfet n-well was forward-biased through a 36 kohm poly divider to make the pair start at all, and nothing measured the junction that it forward-biased.

## Cause

At ss, -40 C and 1.62 V the pfet_01v8 and nfet_01v8_lvt thresholds add up to about 1.55 V. A DC cross-coupled complementary pair stacks a full VSG and a full VGS between the supply and the tail, so the tail gets what is left.

## Fix

The nfet gates are AC-coupled from the opposite tank node through 1 pF MIM capacitors and biased from a new node, nbias, through 10 kohm. The pfet pair alone sets the tank common mode, and the nfet pair follows nbias onto the tail node, so one threshold leaves the stack. The pfet n-well returns to vdd. vco_bias sets nbias one replica VGS above a share of the supply, which rests the tail between 0.29 V (ss_cold) and 0.53 V (ff_hot). The pair's rest current is 2.92 mA at ss_cold, 3.02 mA at tt and 3.10 mA at ff_hot (rest bench, schematic pair with the extracted tail), and the project row rest_current holds it within 10% of 32 times iref at every corner.
