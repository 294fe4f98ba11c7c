vb_loop: phase margin of the VB regulation loop at codes 0 and 15
* ============================================================================
* vb_loop.sp: loop gain of the VB regulation by double injection
* ============================================================================
.include cells/anamix.spice

* ----------------------------------------------------------------------------
* stimulus
* ----------------------------------------------------------------------------
.param code = 0

* RF port terminated by the source, LO pins at rest
RRF  rf_ac 0 50
CRF  rf_ac rf 10p
RLOP lo_p 0 1g
RLON lo_n 0 1g

.include benches/pins.spice

* Middlebrook's double injection across XRG, between the loop's return node X
* and the pass gate XG. A current across XRG is a series voltage of
* INV times XRG, and INI is the shunt current into XG. Neither carries DC, so
* the operating point stays as it is.
INV  xdut.xbias.x xdut.xbias.xg dc 0 ac 0
INI  0 xdut.xbias.xg dc 0 ac 0

* ----------------------------------------------------------------------------
* runs
* ----------------------------------------------------------------------------
.control
set failed = 0
foreach trimcode 0 15
  alterparam code = $trimcode
  reset

  * XRG from a DC current through it
  alter inv dc = 1e-6
  op
  let rs = (v(xdut.xbias.xg) - v(xdut.xbias.x))/1e-6
  set rsval = $&rs
  alter inv dc = 0

  * series voltage injection
  alter inv acmag = 1
  alter ini acmag = 0
  ac dec 40 1k 10g
  let vg_v = v(xdut.xbias.xg)
  set injection = $curplot

  * shunt current injection
  alter inv acmag = 0
  alter ini acmag = 1
  ac dec 40 1k 10g
  let vx_i = v(xdut.xbias.x)
  let vg_i = v(xdut.xbias.xg)

  let tv = -({$injection}.vg_v - $rsval)/{$injection}.vg_v
  let ir = (vg_i - vx_i)/$rsval
  let ti = ir/(1 - ir)
  let loop = (tv*ti - 1)/(tv + ti + 2)
  let mag = abs(loop)
  let phase = 180*cph(loop)/pi

  * A failed meas keeps the value of the code before, so each result starts
  * from a sentinel and is checked before it is printed.
  let f_unity = -1
  let phase_unity = 1000
  let f_180 = -1
  let mag_180 = -1
  meas ac f_unity when mag=1 fall=1
  meas ac phase_unity find phase when mag=1 fall=1
  meas ac f_180 when phase=-180 cross=1
  meas ac mag_180 find mag when phase=-180 cross=1
  echo "code = $trimcode"
  if f_unity < 0 | phase_unity > 360
    echo "Error: the loop at code $trimcode has no unity-gain crossing"
    set failed = 1
  else
    let phase_margin_deg = 180 + phase_unity
    let dc_gain_db = 20*log10(mag[0])
    echo "dc_gain_db = $&dc_gain_db"
    echo "f_unity_hz = $&f_unity"
    echo "phase_margin_deg = $&phase_margin_deg"
    if f_180 > 0 & mag_180 > 0
      let gain_margin_db = -20*log10(mag_180)
      echo "gain_margin_db = $&gain_margin_db"
    else
      echo "Error: the loop at code $trimcode reaches no -180 deg below 10 GHz"
      set failed = 1
    end
  end
end

if $failed = 1
  quit 1
end
.endc
.end
