s11: anamix RF port match over every trim code, LO source at rest
* ============================================================================
* s11.sp: small-signal input match, 0.4 to 2.5 GHz
* ============================================================================
.include cells/anamix.spice

* ----------------------------------------------------------------------------
* fixture
* ----------------------------------------------------------------------------
.param code   = 0

* RF port: 50 ohm, DC block, current probe at the pin
VRF  rf_src 0 dc 0 ac 1
RRF  rf_src rf_ac 50
CRF  rf_ac rf_pin 100p
VPIN rf_pin rf 0

.include benches/pins.spice

* The LO source at rest, with the impedance and coupling of lo_drive.spice.
* The quad gates are AC-coupled inside lo_buffer, so the operating point holds
* the quad at its crossing, both sides at the gates' own level. The running-LO
* match at 2.45 GHz is the mix bench's s11_running_db.
VLOP lop_src 0 0
VLON lon_src 0 0
RLOP lop_src lop_ac 50
RLON lon_src lon_ac 50
CLOP lop_ac lo_p 330f
CLON lon_ac lo_n 330f

* ----------------------------------------------------------------------------
* sweep of codes
* ----------------------------------------------------------------------------
.control
set appendwrite
let worst = -1000
let worst_code = -1
op
let gates = v(xdut.lop_i) - v(xdut.lon_i)
echo "lo_gates_v = $&gates"
foreach trimcode 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam code = $trimcode
  reset
  ac lin 43 0.4e9 2.5e9
  let zin = v(rf)/i(vpin)
  let s11db = db((zin - 50)/(zin + 50))
  wrdata s11_sweep.dat s11db
  let top = vecmax(s11db)
  if top > worst
    let worst = top
    let worst_code = $trimcode
  end
  if $trimcode = 5
    let at_lo = s11db[41]
    echo "s11_code5_2g45_db = $&at_lo"
  end
end
echo "s11_max_db = $&worst"
echo "s11_worst_code = $&worst_code"
.endc
.end
