s11: anamix RF port match over every trim code, LO held in each state
* ============================================================================
* s11.sp: small-signal input match, 0.4 to 2.5 GHz
* ============================================================================
.include cells/anamix.spice

* ----------------------------------------------------------------------------
* fixture
* ----------------------------------------------------------------------------
.param code   = 0
.param state  = 1

* RF port: 50 ohm, DC block, current probe at the pin
VRF  rf_src 0 dc 0 ac 1
RRF  rf_src rf_ac 50
CRF  rf_ac rf_pin 100p
VPIN rf_pin rf 0

.include benches/pins.spice
.include benches/lo_hold.spice

* ----------------------------------------------------------------------------
* sweep of codes and LO states
* ----------------------------------------------------------------------------
.control
set appendwrite
let worst = -1000
let worst_code = -1
foreach lostate 1 -1
  alterparam state = $lostate
  reset
  op
  let held = v(xdut.lop_i) - v(xdut.lon_i)
  echo "lo_held_v = $&held"
  foreach trimcode 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    alterparam state = $lostate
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
  end
end
echo "s11_max_db = $&worst"
echo "s11_worst_code = $&worst_code"
.endc
.end
