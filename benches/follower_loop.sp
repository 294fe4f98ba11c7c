follower_loop: phase margin of the VB replica's follower loop at codes 0 and 15
* ============================================================================
* follower_loop.sp: loop gain through PS and PG by double injection
* ============================================================================
.include cells/anamix.spice

* ----------------------------------------------------------------------------
* pins
* ----------------------------------------------------------------------------
.param code = 0

* RF port terminated by the source, LO pins in their sources at rest
RRF  rf_ac 0 50
CRF  rf_ac rf 10p

.include benches/pins.spice
.include benches/lo_drive.spice

* ----------------------------------------------------------------------------
* loop break at the gate of XMLS
* ----------------------------------------------------------------------------
* VBRK is placed across XRLS, so PSG follows PS plus VBRK exactly. Both
* sources are zero at DC and the operating point is that of the closed loop.
* Every loop through PS and PG, the VB loop's too, passes this point.
VBRK xdut.xbias.psg xdut.xbias.ps dc 0 ac 0
IBRK 0 xdut.xbias.psg dc 0 ac 0

* ----------------------------------------------------------------------------
* runs
* ----------------------------------------------------------------------------
.control
set failed = 0
foreach trimcode 0 15
  alterparam code = $trimcode
  reset
  save v(xdut.xbias.ps) v(xdut.xbias.psg) i(vbrk)

  * series voltage injection
  alter vbrk acmag = 1
  alter ibrk acmag = 0
  ac dec 40 1 10g
  set injection = $curplot

  * shunt current injection, with no voltage across XRLS
  alter vbrk acmag = 0
  alter ibrk acmag = 1
  ac dec 40 1 10g

  * Middlebrook's double injection: Tv from the voltages of the first run,
  * Ti from the current split of the second, where 1 A enters PSG.
  let tv = -{$injection}.v(xdut.xbias.ps)/{$injection}.v(xdut.xbias.psg)
  let ti = i(vbrk)/(1 - i(vbrk))
  let loop = (tv*ti - 1)/(tv + ti + 2)
  let loop_db = db(loop)
  let loop_deg = 180*cph(loop)/pi

  * A failed meas keeps the value of the code before, so each result starts
  * from a sentinel and is checked before it is printed.
  let loop_dc_deg = 1000
  let f_unity = -1
  let unity_deg = 1000
  let f_180 = -1
  let loop_180_db = 1000
  meas ac loop_dc_deg find loop_deg at=1
  meas ac f_unity when loop_db=0 fall=1
  meas ac unity_deg find loop_deg when loop_db=0 fall=1
  meas ac f_180 when loop_deg=-180 cross=1
  meas ac loop_180_db find loop_db when loop_deg=-180 cross=1
  echo "code = $trimcode"
  if abs(loop_dc_deg) > 30
    echo "Error: the loop at code $trimcode has $&loop_dc_deg deg at 1 Hz, not negative feedback"
    set failed = 1
  else
    if f_unity < 0 | unity_deg > 360
      echo "Error: the loop at code $trimcode has no unity-gain crossing"
      set failed = 1
    else
      let dc_gain_db = loop_db[0]
      let phase_margin_deg = 180 + unity_deg
      let f_unity_mhz = f_unity/1e6
      echo "dc_gain_db = $&dc_gain_db"
      echo "f_unity_mhz = $&f_unity_mhz"
      echo "phase_margin_deg = $&phase_margin_deg"
      if f_180 > 0 & loop_180_db < 1000
        let gain_margin_db = -loop_180_db
        echo "gain_margin_db = $&gain_margin_db"
      else
        echo "Error: the loop at code $trimcode reaches no -180 deg below 10 GHz"
        set failed = 1
      end
    end
  end
end

if $failed = 1
  quit 1
end
.endc
.end
