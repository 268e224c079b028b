# gain_error_mismatch, try 3: CMOS vg-side gates of 1.0 um

s3, s4, reset and s3r were each taken to an NMOS and a PMOS of 1.0/0.13 um, each with
half-width dummies on the opposite phase, on the committed schematics, and run by
`doc/vg_mismatch.py` at commit 6788dc1. The PMOS has the smaller threshold mismatch (A_VT
2.1 against 3.7 mV um in the sizing's Pelgrom run) and conducts at vcm at ss and -40 C as well.

| figure | drawn gates | CMOS 1.0 um | row or budget |
|--------|-------------|-------------|---------------|
| int_step, 40 samples at ss, wcs, -40 C, 1.08 V, beyond 0.5 % | 19 of 40 | 0 of 40 | none |
| worst net step error there | -85.3 % | +0.195 % | 0.5 % |
| pedestal at ff, bcs, 85 C, 1.32 V | -0.361 mV | -1.049 mV | 1 mV |
| gain error at ff, 85 C, 1.32 V | -0.220 % | +0.559 % | 0.5 % |
| tgate_vg_leak droop at ff, 85 C | 0.026 mV | 0.113 mV | 0.028 mV |

The PMOS junctions in their n-well leak into every vg-side node at 85 C (README section 6.1),
and the part fails the pedestal and gain-error rows at fast and 85 C.
