dco at tt: every band at fine 0 and 255
.include ../build/corner/tt.sp
.include ../spice/dco.sp
.options method=trap noinit
.csparam supply={vdd}

VDD vdd 0 {vdd}
Ven en_src 0 pulse(0 {vdd} 20p 20p 20p 100n 200n)
Ren en_src en 1k
Vband0 band0_src 0 0
Rband0 band0_src band0 1k
Vband1 band1_src 0 0
Rband1 band1_src band1 1k
Vband2 band2_src 0 0
Rband2 band2_src band2 1k
Vband3 band3_src 0 0
Rband3 band3_src band3 1k
Vband4 band4_src 0 0
Rband4 band4_src band4 1k
Vfine0 fine0_src 0 0
Rfine0 fine0_src fine0 1k
Vfine1 fine1_src 0 0
Rfine1 fine1_src fine1 1k
Vfine2 fine2_src 0 0
Rfine2 fine2_src fine2 1k
Vfine3 fine3_src 0 0
Rfine3 fine3_src fine3 1k
Vfine4 fine4_src 0 0
Rfine4 fine4_src fine4 1k
Vfine5 fine5_src 0 0
Rfine5 fine5_src fine5 1k
Vfine6 fine6_src 0 0
Rfine6 fine6_src fine6 1k
Vfine7 fine7_src 0 0
Rfine7 fine7_src fine7 1k

Xdco en band0 band1 band2 band3 band4 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 out vdd 0 dco
Cload out 0 {4f*cscale}
Cwire out 0 {1f*wire}

.control
set num_threads=1
let half = supply/2
let low = vector(32)*0
let high = vector(32)*0
let failures = 0
let fguess = 4e9
let bc = 0

while bc < 32
  let fc = 0
  while fc < 256
    let level = supply*(floor(bc/1) - 2*floor(bc/2))
    alter vband0 dc = $&level
    let level = supply*(floor(bc/2) - 2*floor(bc/4))
    alter vband1 dc = $&level
    let level = supply*(floor(bc/4) - 2*floor(bc/8))
    alter vband2 dc = $&level
    let level = supply*(floor(bc/8) - 2*floor(bc/16))
    alter vband3 dc = $&level
    let level = supply*(floor(bc/16) - 2*floor(bc/32))
    alter vband4 dc = $&level
    let level = supply*(floor(fc/1) - 2*floor(fc/2))
    alter vfine0 dc = $&level
    let level = supply*(floor(fc/2) - 2*floor(fc/4))
    alter vfine1 dc = $&level
    let level = supply*(floor(fc/4) - 2*floor(fc/8))
    alter vfine2 dc = $&level
    let level = supply*(floor(fc/8) - 2*floor(fc/16))
    alter vfine3 dc = $&level
    let level = supply*(floor(fc/16) - 2*floor(fc/32))
    alter vfine4 dc = $&level
    let level = supply*(floor(fc/32) - 2*floor(fc/64))
    alter vfine5 dc = $&level
    let level = supply*(floor(fc/64) - 2*floor(fc/128))
    alter vfine6 dc = $&level
    let level = supply*(floor(fc/128) - 2*floor(fc/256))
    alter vfine7 dc = $&level

    let tstop = 0.15n + 12/fguess
    tran 1p $&tstop 0 1p
    let ta = -1
    let tb = -1
    meas tran ta when v(out)=half rise=3 > /dev/null
    meas tran tb when v(out)=half rise=11 > /dev/null
    if ta < 0 | tb < 0
      let failures = failures + 1
    end
    let f = 8/(tb - ta)
    if fc = 0
      let low[bc] = f
    else
      let high[bc] = f
    end
    let fguess = 0.9*f
    destroy $curplot
    let fc = fc + 255
  end
  let bc = bc + 1
end

* tuning curve in GHz
let monotonic = 1
let bc = 0
while bc < 32
  let f0 = low[bc]/1e9
  let f255 = high[bc]/1e9
  echo "f_fine0_band$&bc = $&f0"
  echo "f_fine255_band$&bc = $&f255"
  if high[bc] <= low[bc]
    let monotonic = 0
  end
  let bc = bc + 1
end

* overlap of adjacent bands in percent of the band step
let overlap = vector(31)*0
let bc = 0
while bc < 31
  let step = low[bc+1] - low[bc]
  let overlap[bc] = 100*(high[bc] - low[bc+1])/step
  if step <= 0
    let monotonic = 0
  end
  let bc = bc + 1
end
let f_min_ghz = low[0]/1e9
let f_max_ghz = high[31]/1e9
let overlap_pct = vecmin(overlap)
let overlap_max_pct = vecmax(overlap)
echo "f_min_ghz = $&f_min_ghz"
echo "f_max_ghz = $&f_max_ghz"
echo "overlap_pct = $&overlap_pct"
echo "overlap_max_pct = $&overlap_max_pct"
echo "monotonic = $&monotonic"
echo "meas_failures = $&failures"
.endc

.end
