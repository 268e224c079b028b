* cap_ratio: C1/C2 of cap_cc as charge into a virtual ground, against the drawn ratio

* ---- drawn unit ratio C1/C2, a design constant
.csparam ratio_drawn = 1

* ---- plates held at the common-mode level, as in the integrator
vcm vcm 0 dc {vdd/2}

* ---- each capacitor driven at its top plate, bottom plate into a 0 V source
xdut c1_top c1_bottom c2_top c2_bottom 0 cap_cc
vdrive1 c1_top    vcm dc 0 ac 1
vsense1 c1_bottom vcm dc 0
vdrive2 c2_top    vcm dc 0 ac 0
vsense2 c2_bottom vcm dc 0

.control
ac lin 1 1k 1k
set first = $curplot
let charge1 = mag(i(vsense1))
alter @vdrive1[acmag] = 0
alter @vdrive2[acmag] = 1
ac lin 1 1k 1k
let charge2 = mag(i(vsense2))
let ratio_err_pct = ({$first}.charge1 / charge2 / ratio_drawn - 1) * 100
echo "ratio_err_pct = $&ratio_err_pct"
.endc
.end
