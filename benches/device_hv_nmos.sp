* hv_nmos playback bench, written by bin/betherm bench from templates/device.sp

.option reltol=1e-4 abstol=1e-16

vd d 0 0
vg g 0 0
xdut d g 0 0 sg13_hv_nmos w=1.0u l=0.45u ng=1

.control
set num_threads=1
* A one-element vector is a scalar that ngspice will not index, so each list
* carries one unused trailing zero
compose temperatures values 25 0
compose supplies values 3.0 3.3 3.6 0
let sign = 1
let current = 2.22222e-07
let k = 0
let ti = 0
while ti < length(temperatures) - 1
  let si = 0
  while si < length(supplies) - 1
    let tnow = temperatures[ti]
    let vnow = supplies[si]
    let vend = sign * vnow
    let vlinear = sign * 0.05
    * Sweeps rise and reach one step past both ends, so that every point read lies inside
    let vlow = -0.005
    let vhigh = vnow + 0.005
    if sign < 0
      let vlow = -vnow - 0.005
      let vhigh = 0.005
    end
    reset
    
    
    echo "supply_{$&k} = $&vnow"

    * Id-Vg at the linear drain voltage
    alter vd dc = $&vlinear
    dc vg $&vlow $&vhigh 0.005
    let id = abs(i(vd))
    let vgs = abs(v(g))
    meas dc vth_lin find vgs when id=$&current
    wrdata hv_nmos_{$&k}_idvg_lin id
    echo "vth_lin_{$&k} = $&vth_lin"
    destroy $curplot

    * Id-Vg at |Vds| = VDD
    alter vd dc = $&vend
    dc vg $&vlow $&vhigh 0.005
    let id = abs(i(vd))
    let vgs = abs(v(g))
    let decades = log10(id)
    meas dc vth_sat find vgs when id=$&current
    meas dc ion_vg find id at=$&vend
    meas dc ioff find id at=0
    * Swing below threshold
    let vgs_ss = sign * (vth_sat - 0.1)
    let gain = deriv(decades)
    meas dc slope find gain at=$&vgs_ss
    let ss = 1000 / abs(slope)
    wrdata hv_nmos_{$&k}_idvg_sat id
    echo "vth_sat_{$&k} = $&vth_sat"
    echo "ion_vg_{$&k} = $&ion_vg"
    echo "ioff_{$&k} = $&ioff"
    echo "ss_{$&k} = $&ss"
    destroy $curplot

    * Id-Vd at four gate voltages, the last at |Vgs| = VDD
    let gi = 1
    while gi <= 4
      let vgate = sign * vnow * gi / 4
      alter vg dc = $&vgate
      dc vd $&vlow $&vhigh 0.005
      let id = abs(i(vd))
      wrdata hv_nmos_{$&k}_idvd_{$&gi} id
      if gi = 4
        meas dc ion_vd find id at=$&vend
        echo "ion_vd_{$&k} = $&ion_vd"
      end
      destroy $curplot
      let gi = gi + 1
    end
    alter vg dc = 0
    let k = k + 1
    let si = si + 1
  end
  let ti = ti + 1
end
echo "conditions = $&k"
.endc
.end
