# gain_error_mismatch, try 4: wider s3 and s4, narrower reset and s3r

s3 and s4 were taken to an NMOS of 1.1/0.13 um, and reset and s3r, which switch once per
reset, to 0.3 um, so that the dummies of the two gates that sit on rstb the whole time leak
less. The gates were run on the committed schematics by `doc/vg_mismatch.py` at commit 6788dc1.

| figure | drawn gates | this try | row or budget |
|--------|-------------|----------|---------------|
| int_step, 40 samples at ss, wcs, -40 C, 1.08 V, beyond 0.5 % | 19 of 40 | 6 of 40 | none |
| worst net step error there | -85.3 % | -23.6 % | 0.5 % |
| pedestal at ff, bcs, 85 C, 1.32 V | -0.361 mV | -0.381 mV | delta 0.4 mV |
| gain error at ff, 85 C, 1.32 V | -0.220 % | +0.232 % | 0.5 % |
| tgate_vg_leak droop at ff, 85 C | 0.026 mV | 0.037 mV | 0.028 mV |

The narrower reset and s3r free about 0.05 mV of pedestal, which holds delta with the wider s3
and s4, but the samples still fail and the 1.1 um gate fails the droop row.
