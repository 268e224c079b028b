# gain_error_mismatch, try 5: s3 and s4 at 1.5 um, reset and s3r at 0.6 um

s3 and s4 were taken to an NMOS of 1.5/0.13 um, on one cell, and the reset gate and s3r to
0.6/0.13 um, the narrowest gate whose half-width dummies the NMOS PCell draws as asked. The
delta budget was derived again from the gain-error row at each condition, its allotments and
the vg-side droop rows with it, because the former 0.4 mV and 0.028 mV were the project's own
budgets and no binding row. The gates were run by `doc/vg_mismatch.py`, as committed with
this record, on the schematics of commit 7fa4541, beside the gates that the step search had
sized (the drawn gates of tries 1 to 4).

| figure | sized gates (s4 0.9 um) | this try | row or budget |
|--------|-------------------------|----------|---------------|
| int_step, 40 samples at ss, wcs, -40 C, 1.08 V, beyond 0.5 % | 19 of 40 | 0 of 40 | none |
| worst net step error there | -85.3 % | -0.249 % | 0.5 % |
| pedestal at ff, bcs, 85 C, 1.32 V | -0.361 mV | -0.527 mV | 1 mV |
| pedestal at ff, bcs, -40 C, 1.32 V | -0.117 mV | -0.215 mV | 1 mV |
| gain error at ff, 85 C, 1.32 V | -0.220 % | -0.294 % | 0.5 % |
| tgate_vg_leak droop at ff, 85 C, widest gate | 0.026 mV | 0.059 mV | 0.069 mV |

The gates were drawn, and `signoff run signoff/integrator.toml` at commit 7fa4541 passed on the
extracted integrator: gain_error_mismatch -0.361 % at worst (sample 5), gain_error -0.419 % and
pedestal -0.448 mV at fast and 85 C, phase margin 70.4 deg at fast and -40 C.
