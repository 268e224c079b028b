# gain_error_mismatch, try 2: NMOS vg-side gates of 2.0 um

s3, s4, reset and s3r were each taken to an NMOS of 2.0/0.13 um with half-width dummies, on
the committed schematics, and run by `doc/vg_mismatch.py` at commit 6788dc1.

| figure | drawn gates | 2.0 um | row or budget |
|--------|-------------|--------|---------------|
| int_step, 40 samples at ss, wcs, -40 C, 1.08 V, beyond 0.5 % | 19 of 40 | 0 of 40 | none |
| worst net step error there | -85.3 % | -0.151 % | 0.5 % |
| pedestal at ff, bcs, 85 C, 1.32 V | -0.361 mV | -0.926 mV | delta 0.4 mV |
| gain error at ff, 85 C, 1.32 V | -0.220 % | -0.538 % | 0.5 % |
| tgate_vg_leak droop at ff, 85 C | 0.026 mV | 0.089 mV | 0.028 mV |

The wider gate leaves a third of the row for the extraction at slow and -40 C, and fails the
gain-error row itself at fast and 85 C, where the pedestal of -0.93 mV adds about -0.46 % to a
+0.2 V step.
