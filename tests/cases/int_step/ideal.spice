* ideal integrator: 10 kohm switches, ideal C1 and C2, OTA of finite gain with an offset
.param gain     = 1000
.param offset   = 0       $ at the OTA's + input
.param swing    = 0       $ added to offset for 1 us from swing_at
.param swing_at = 82u     $ inside the last cycle's phase 1
.param c1       = 1p
.param c2       = 1p
.param shift    = 0       $ added to vin where s1 samples it
.param dump     = 0       $ charge into vg in the gap before a phase 1
.param dump_at  = 19.6u   $ its start, 19.6u just after reset falls
.param load     = 1e15    $ vdd to vss
.param gated    = 1e15    $ vdd to vss while p1 is high
.param early    = 0       $ vdd to vss, ending before the last cycle

.subckt integrator vdd vss ibias vcm vin vout p1 p1b p2 p2b rst rstb
* ---- reference current to vss, supply loads
rbias  ibias  vss    1meg
rload  vdd    vss    {load}
sgated vdd    gated  p1     vss    closed
rgated gated  vss    {gated}
iearly vdd    vss    pwl(0 {early} 79u {early} 79.1u 0)

* ---- switches, s1 sampling vin moved by shift
vshift sample vin    {shift}
s1     sample c1b    p1     vss    closed
s2     c1b    vcm    p2     vss    closed
s3     c1t    vcm    p1     vss    closed
s4     c1t    vg     p2     vss    closed
sreset vg     vout   rst    vss    closed
.model closed sw vt={vdd/2} vh=0 ron=10k roff=1e15

* ---- capacitors, C1 top plate towards vg
c1     c1t    c1b    {c1}
c2     vg     vout   {c2}

* ---- charge into vg, 100 ns wide, in a gap between phase 2 and phase 1
idump  vss    vg     pulse(0 {dump / 100n} {dump_at} 1n 1n 99n 1)

* ---- OTA, vout - vcm = gain (vcm + offset - vg)
voffset held  vcm    {offset}
vswing plus   held   pulse(0 {swing} {swing_at} 5n 5n 995n 1)
eota   vout   vcm    plus   vg     {gain}
.ends integrator
