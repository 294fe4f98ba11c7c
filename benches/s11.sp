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
.param bit0   = {code - 2*floor(code/2)}
.param bit1   = {floor(code/2) - 2*floor(code/4)}
.param bit2   = {floor(code/4) - 2*floor(code/8)}
.param bit3   = {floor(code/8)}

XDUT rf lo_p lo_n if_p if_n iref trim0 trim1 trim2 trim3 vdd 0 anamix
VDD  vdd 0 {vdd}

* RF port: 50 ohm, DC block, current probe at the pin
VRF  rf_src 0 dc 0 ac 1
RRF  rf_src rf_ac 50
CRF  rf_ac rf_pin 100p
VPIN rf_pin rf 0

* LO pins at their self-bias level, two thirds of VDD from matched dividers
VLOP lop_src 0 {vdd*2/3 + 0.15*state}
VLON lon_src 0 {vdd*2/3 - 0.15*state}
RLOP lop_src lo_p 50
RLON lon_src lo_n 50

* The quad gates are AC-coupled inside lo_buffer, so a DC level on the LO pins
* cannot reach them. The quad is held here at the levels that the transient
* reaches at its extremes, VDD plus and minus 0.2 V.
VGP  gate_p 0 {vdd + 0.2*state}
VGN  gate_n 0 {vdd - 0.2*state}
RGP  gate_p xdut.lop_i 50
RGN  gate_n xdut.lon_i 50

IREF vdd iref 50u
VT0  trim0_src 0 {vdd*bit0}
VT1  trim1_src 0 {vdd*bit1}
VT2  trim2_src 0 {vdd*bit2}
VT3  trim3_src 0 {vdd*bit3}
RT0  trim0_src trim0 1k
RT1  trim1_src trim1 1k
RT2  trim2_src trim2 1k
RT3  trim3_src trim3 1k

CLP  if_p 0 1p
RLP  if_p 0 10k
CLN  if_n 0 1p
RLN  if_n 0 10k

* ----------------------------------------------------------------------------
* sweep of codes and LO states
* ----------------------------------------------------------------------------
.control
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
