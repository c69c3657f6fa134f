* oscillator bench tank noise

* Inject seeded noise across the tank, because a symmetric circuit has no noise
* of its own in a transient. 0.86 uA rms held for 40 ps steps is 7.6 pA/rtHz
* at 2.4 GHz, the tank noise current that the tanknoise bench prints at tt.
* A 10 ps grid cost twice the time points, since the step restarts small at
* every change of the source.
inoise tankp tankn dc 0 trrandom(2 40p 0 0.86u 0)
