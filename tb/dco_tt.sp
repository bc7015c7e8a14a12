dco at tt: range, band step, 8 GHz preset, gain, power and start-up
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
let low_level = 0.2*supply
let high_level = 0.8*supply
let nstep = 10
let fres = vector(nstep)*0
let pres = vector(nstep)*0
let bset = vector(nstep)*0
let fset = vector(nstep)*0
let failures = 0
let startup_ps = 0
let first_period_pct = 0
let duty_pct = 0
let out_rise_ps = 0
let out_fall_ps = 0
let step = 0

while step < nstep
  * codes of this step
  let fguess = 7.5e9
  if step = 0
    let bc = 0
    let fc = 0
    let fguess = 4e9
  end
  if step = 1
    let bc = 31
    let fc = 255
  end
  if step = 2
    let bc = 30
    let fc = 180
  end
  if step = 3
    let bc = 31
    let fc = 0
  end
  if step = 4
    * 1/f is close to linear in the total code 180 band + fine
    let total = 31*180 + 255
    let ntarget = total*(1/fres[0] - 1/8e9)/(1/fres[0] - 1/fres[1])
    let bc = floor((ntarget - 128)/180 + 0.5)
    let fc = floor(ntarget - 180*bc + 0.5)
  end
  if step = 5
    let bc = bset[4]
    let fc = fset[4] - 16
  end
  if step = 6
    let bc = bset[4]
    let fc = fset[4] + 16
  end
  if step = 7
    let kfine = (fres[6] - fres[5])/32
    let bc = bset[4]
    let fc = floor(fset[4] + (8e9 - fres[4])/kfine + 0.5)
  end
  if step = 8
    let bc = bset[4]
    let fc = 127
  end
  if step = 9
    let bc = bset[4]
    let fc = 128
  end
  let bset[step] = bc
  let fset[step] = fc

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

  * frequency over 8 periods and supply power over the same periods
  let tstop = 0.15n + 12/fguess
  tran 1p $&tstop 0 1p
  let ta = -1
  let tb = -1
  let supply_current = 1
  meas tran ta when v(out)=half rise=3 > /dev/null
  meas tran tb when v(out)=half rise=11 > /dev/null
  meas tran supply_current avg i(vdd) from=ta to=tb > /dev/null
  if ta < 0 | tb < 0 | supply_current > 0
    let failures = failures + 1
  end
  let fres[step] = 8/(tb - ta)
  let pres[step] = -supply_current*supply

  * start-up and output edges at the preset
  if step = 7
    let ten = -1
    let tfirst = -1
    let tsecond = -1
    let tfall = -1
    let trise = -1
    let tr = -1
    let tf = -1
    meas tran ten when v(en)=half rise=1 > /dev/null
    meas tran tfirst when v(out)=half fall=1 > /dev/null
    meas tran tsecond when v(out)=half fall=2 > /dev/null
    meas tran trise when v(out)=half rise=6 > /dev/null
    meas tran tfall when v(out)=half fall=7 > /dev/null
    meas tran tr trig v(out) val=low_level rise=6 targ v(out) val=high_level rise=6 > /dev/null
    meas tran tf trig v(out) val=high_level fall=7 targ v(out) val=low_level fall=7 > /dev/null
    if ten < 0 | tfirst < 0 | tsecond < 0 | trise < 0 | tfall < 0 | tr < 0 | tf < 0
      let failures = failures + 1
    end
    let startup_ps = (tfirst - ten)/1p
    let first_period_pct = 100*((tsecond - tfirst)*fres[7] - 1)
    let duty_pct = 100*(tfall - trise)*fres[7]
    let out_rise_ps = tr/1p
    let out_fall_ps = tf/1p
  end
  destroy $curplot
  let step = step + 1
end

* figures
let f_min_ghz = fres[0]/1e9
let f_max_ghz = fres[1]/1e9
let kfine_mhz = (fres[6] - fres[5])/32/1e6
let ktop = kfine_mhz*1e6*(fres[2]/fres[7])^2
let band_step_codes = 180 + (fres[3] - fres[2])/ktop
let preset_band = bset[7]
let preset_fine = fset[7]
let f_preset_ghz = fres[7]/1e9
let preset_offset_codes = (fres[7] - 8e9)/(kfine_mhz*1e6)
let p_preset_mw = pres[7]*1e3
let dnl_fine7_lsb = (fres[9] - fres[8])/(kfine_mhz*1e6) - 1
echo "f_min_ghz = $&f_min_ghz"
echo "f_max_ghz = $&f_max_ghz"
echo "band_step_codes = $&band_step_codes"
echo "preset_band = $&preset_band"
echo "preset_fine = $&preset_fine"
echo "f_preset_ghz = $&f_preset_ghz"
echo "preset_offset_codes = $&preset_offset_codes"
echo "kfine_mhz = $&kfine_mhz"
echo "dnl_fine7_lsb = $&dnl_fine7_lsb"
echo "p_preset_mw = $&p_preset_mw"
echo "startup_ps = $&startup_ps"
echo "first_period_pct = $&first_period_pct"
echo "duty_pct = $&duty_pct"
echo "out_rise_ps = $&out_rise_ps"
echo "out_fall_ps = $&out_fall_ps"
echo "meas_failures = $&failures"
.endc

.end
