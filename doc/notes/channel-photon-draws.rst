Channel bench: photon times drawn at every use
==============================================

What failed
-----------
The first channel run warned of non-increasing PWL time points on the SPAD trigger and the stop sources, once for each photon.

Cause
-----
A photon time was a parameter with a seeded random term (``aunif``). ngspice draws such a term again wherever the parameter is used, so the four corners of one trigger pulse, and the stop placed an interval after it, each saw another photon time.

Fix
---
The decks hold nominal photon times, and the control section draws one offset for each photon with ``sunif`` under a fixed ``rndseed``, sets it with ``alterparam`` and reloads the circuit before the transient.
