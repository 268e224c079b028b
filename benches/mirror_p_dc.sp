* mirror_p_dc: each output of mirror_p over its reference, outputs at vdd/2

* ---- bias from the design's units, ibias / 6 = 41.67 nA each
.param iref  = 83.33n   $ PMOS reference, 2 units
.param igen  = 41.67n   $ cascode gate generator, 1 unit
.param ipair = 250n     $ pair side, 12 tail units / 2 = 6 units
.param ratio = 4        $ 8 folding units per side over 2 reference units
.csparam iref  = {iref}
.csparam ipair = {ipair}
.csparam ratio = {ratio}
.csparam vdd   = {vdd}

* ---- supplies and sinks
vdd    vdd    0      {vdd}
iref   ref    0      dc {iref}
igen   cg     0      dc {igen}
ipair1 mid1   0      dc {ipair}
ipair2 mid2   0      dc {ipair}

* ---- cascode gate generator, triode device of the OTA
xgen   rep    cg     vdd    vdd    sg13_lv_pmos w=0.32u l=10u ng=1

* ---- outputs held at vdd/2, sensed by 0 V sources
vhalf  half   0      {vdd/2}
vout1  out1   half   dc 0
vout2  out2   half   dc 0

* ---- mirror
xdut   ref cg rep out1 out2 mid1 mid2 vdd mirror_p

.control
save v(ref) v(cg) v(mid1) v(mid2) i(vout1) i(vout2)
op
let vref = v(ref)
let vcg = v(cg)

* ---- figures
* An open reference or replica lets its sink pull the node far below vss,
* and a folding source short of the pair's share pulls its mid node down
* until the cascode conducts backwards, so each figure needs a working path.
if vref <= 0 | vref >= vdd
  echo "mirror_p_dc: ref at $&vref V, outside 0 to vdd, so no ratio"
else
  if vcg <= 0 | vcg >= vdd
    echo "mirror_p_dc: cg at $&vcg V, outside 0 to vdd, so no ratio"
  else
    foreach output 1 2
      let vmid = v(mid$output)
      let iout = i(vout$output)
      let ratio_err_pct = ((iout + ipair) / iref / ratio - 1) * 100
      if vmid <= 0 | vmid >= vdd
        echo "mirror_p_dc: mid$output at $&vmid V, outside 0 to vdd, so no ratio for out$output"
      else
        if iout <= 0
          echo "mirror_p_dc: out$output sources $&iout A, not a positive current, so no ratio for out$output"
        else
          echo "ratio_err_pct_out$output = $&ratio_err_pct"
        end
      end
    end
  end
end
.endc
.end
