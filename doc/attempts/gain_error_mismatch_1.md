# gain_error_mismatch, try 1: NMOS vg-side gates of 1.5 um

s3, s4, reset and s3r were each taken to an NMOS of 1.5/0.13 um with half-width dummies, on
the committed schematics, and run by `doc/vg_mismatch.py` at commit 6788dc1.

| figure | drawn gates | 1.5 um | row or budget |
|--------|-------------|--------|---------------|
| int_step, 40 samples at ss, wcs, -40 C, 1.08 V, beyond 0.5 % | 19 of 40 | 0 of 40 | none |
| worst net step error there | -85.3 % | -0.251 % | 0.5 % |
| pedestal at ff, bcs, 85 C, 1.32 V | -0.361 mV | -0.681 mV | delta 0.4 mV |
| gain error at ff, 85 C, 1.32 V | -0.220 % | -0.393 % | 0.5 % |
| tgate_vg_leak droop at ff, 85 C | 0.026 mV | 0.059 mV | 0.028 mV |

The row is met on the schematic, but the pedestal takes delta past the 0.4 mV of the plan and
the gate fails the droop row by a factor of 2. The extraction adds about 0.13 % to the gain
error at fast and 85 C (README section 11.3), which leaves no margin there either.
