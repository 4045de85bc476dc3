* ILONA-Tank array: gate stress under a 0.9 V differential tank swing at 2.5 GHz
.param code=0 vcm=0.45 vpeak=0.45
.param bit={code/15}

xdut tankp tankn b0 b1 b2 b3 vdd 0 ilona_array
vvdd vdd 0 {vdd}

* TANK DRIVE
* The source impedance is kept low so that the node swing stays within a few
* percent of the source amplitude against the array load of about 1 pF.
vtp drivep 0 dc {vcm} sin({vcm} {vpeak} 2.5e9 0 0 0)
vtn driven 0 dc {vcm} sin({vcm} {vpeak} 2.5e9 0 0 180)
rtp drivep tankp 2
rtn driven tankn 2

* CODE 0 OR 15
vb bs 0 {bit*vdd}
rb0 bs b0 50
rb1 bs b1 50
rb2 bs b2 50
rb3 bs b3 50

.control
set num_threads=1
let vstress_array_v = 0
let vtank_peak_v = 0
foreach value 0 15
  alterparam code = $value
  reset
  tran 1p 6n 2n
  let peak = vecmax(abs(v(tankp) - v(tankn)))
  if peak > vtank_peak_v
    let vtank_peak_v = peak
  end

* every gate against its own source and drain
  foreach k 0 1 2 3
    let g = v(b$k)
    let gn = v(xdut.bitn$k)
    let sp = v(xdut.swp$k)
    let sn = v(xdut.swn$k)
    let stress = vecmax(abs(g - sp))
    let stress = max(stress, vecmax(abs(g - sn)))
    let stress = max(stress, vecmax(abs(g)))
    let stress = max(stress, vecmax(abs(g - v(vdd))))
    let stress = max(stress, vecmax(abs(g - gn)))
    let stress = max(stress, vecmax(abs(gn - sp)))
    let stress = max(stress, vecmax(abs(gn - sn)))
    let stress = max(stress, vecmax(abs(gn - v(xdut.biasp$k))))
    let stress = max(stress, vecmax(abs(gn - v(xdut.biasn$k))))
    if stress > vstress_array_v
      let vstress_array_v = stress
    end
  end
end
print vtank_peak_v
print vstress_array_v
.endc
.end
