* oscillator bench tank noise

* Inject seeded noise across the tank, because a symmetric circuit has no noise
* of its own in a transient. 1.7 uA rms at 10 ps steps is 7.7 pA/rtHz, the
* tank noise current at 2.4 GHz that the tanknoise bench prints at tt.
inoise tankp tankn dc 0 trrandom(2 10p 0 1.7u 0)
