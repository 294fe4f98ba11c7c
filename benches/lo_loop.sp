lo_loop: loop gain of the LO buffer's swing reference by double injection
* ============================================================================
* lo_loop.sp: phase margin of the LO buffer's reference loop
* ============================================================================
.include cells/anamix.spice

* ----------------------------------------------------------------------------
* pins
* ----------------------------------------------------------------------------
.param code = 5

* RF source at rest, 50 ohm, DC block
RRF  rf_ac 0 50
CRF  rf_ac rf 10p

* The LO trapezoids start at their mean, so the operating point is the LO
* pins' own self-bias behind 50 ohm and the coupling capacitors.
.include benches/pins.spice
.include benches/lo_drive.spice

* ----------------------------------------------------------------------------
* loop break at the gate of XMG2
* ----------------------------------------------------------------------------
* VBRK is placed across XRS, so the pair acts as one series source and AG
* follows A plus VBRK exactly. Both sources are zero at DC and the operating
* point is that of the closed loop.
VBRK xdut.xlo.ag xdut.xlo.a dc 0 ac 1
IBRK 0 xdut.xlo.ag dc 0 ac 0

* ----------------------------------------------------------------------------
* runs
* ----------------------------------------------------------------------------
.control
save v(xdut.xlo.a) v(xdut.xlo.ag) i(vbrk)

* voltage injection
ac dec 40 1k 20g

* current injection, with no voltage across XRS
alter @vbrk[acmag] = 0
alter @ibrk[acmag] = 1
ac dec 40 1k 20g

* Middlebrook's double injection: Tv from the voltages of the first run, Ti
* from the current split of the second, where 1 A enters AG.
let tv = -ac1.v(xdut.xlo.a)/ac1.v(xdut.xlo.ag)
let ti = ac2.i(vbrk)/(1 - ac2.i(vbrk))
let loop = (tv*ti - 1)/(tv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)

meas ac loop_dc_db find loop_db at=1k
meas ac loop_dc_deg find loop_deg at=1k

let f_unity = 0
meas ac f_unity when loop_db=0 fall=1
meas ac unity_deg find loop_deg at=$&f_unity
let f_180 = 0
meas ac f_180 when loop_deg=-180 cross=1
meas ac gain_margin_db find loop_db at=$&f_180

* A loop whose low-frequency phase is not near 0 deg is positive feedback,
* and a failed crossing keeps the zero set above. Neither prints a margin.
if abs(loop_dc_deg) > 30
  echo "lo_loop: loop gain at 1 kHz has $&loop_dc_deg deg, not negative feedback"
else
  if f_unity <= 0
    echo "lo_loop: no unity-gain crossing found"
  else
    let lo_loop_phase_margin_deg = 180 + unity_deg
    let lo_loop_unity_mhz = f_unity/1e6
    echo "lo_loop_dc_gain_db = $&loop_dc_db"
    echo "lo_loop_unity_mhz = $&lo_loop_unity_mhz"
    echo "lo_loop_phase_margin_deg = $&lo_loop_phase_margin_deg"
    if f_180 > 0
      let lo_loop_gain_margin_db = -gain_margin_db
      echo "lo_loop_gain_margin_db = $&lo_loop_gain_margin_db"
    end
  end
end
.endc
.end
