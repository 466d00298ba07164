Comparator decisions set by the time step
=========================================

Symptom
-------

The first StrongARM run at tt decided the same way for every input from
-120 mV to +20 mV, and a decision started with 2 mV of input sat at 0.89 V on
both outputs for half a period under the gear method.

Cause
-----

The latch regenerates within a fraction of a nanosecond. With a forced 1 ns
maximum step and the default reltol of 1e-3, the solver stepped over the
start of regeneration and the decision followed numerical error, not the
input. Gear integration damped the regeneration itself.

Fix
---

Every simulation runs with reltol=1e-4 and the trapezoidal method (the
``[spice]`` options of signoff/howl.toml), and the benches do not force a
maximum step below the clock edges. The comparator then resolved 0.2 mV
either way at tt. The outputs of the latch were also buffered by equal
inverters before the SR latch, so both sides carry the same load whatever
state the SR latch holds. Runs of a comparator deck at tt, schematic.
