noise: anamix DSB noise figure estimate from .noise, quad held in each LO state
* ============================================================================
* noise.sp: held-state .noise at the IF, commutation factor added
* ============================================================================
.include cells/anamix.spice

* ----------------------------------------------------------------------------
* fixture
* ----------------------------------------------------------------------------
.param code   = 5
.param state  = 1
.param bit0   = {code - 2*floor(code/2)}
.param bit1   = {floor(code/2) - 2*floor(code/4)}
.param bit2   = {floor(code/4) - 2*floor(code/8)}
.param bit3   = {floor(code/8)}

XDUT rf lo_p lo_n if_p if_n iref trim0 trim1 trim2 trim3 vdd 0 anamix
VDD  vdd 0 {vdd}

* RF port: 50 ohm, DC block
VRF  rf_src 0 dc 0 ac 1
RRF  rf_src rf_ac 50
CRF  rf_ac rf 100p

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

* detached 50 ohm pair, whose input noise gives 4kTR at the run's temperature
VREF ref_src 0 dc 0 ac 1
RRA  ref_src ref 50
RRB  ref 0 50

CLP  if_p 0 1p
RLP  if_p 0 10k
CLN  if_n 0 1p
RLN  if_n 0 10k

* ----------------------------------------------------------------------------
* sweep of codes and LO states
* ----------------------------------------------------------------------------
.control
* A square-wave commutation passes the held-state noise whole but converts
* only 8/pi^2 of the signal power into the two sidebands, so the DSB figure
* is the held-state figure plus 0.91 dB.
noise v(ref) vref lin 1 50e6 50e6
let source_density = inoise_spectrum^2/2
set source_density = "$&source_density"
set worst_nf = -1000

foreach lostate 1 -1
  alterparam state = $lostate
  reset
  op
  let held = v(xdut.lop_i) - v(xdut.lon_i)
  echo "lo_held_v = $&held"

  ac lin 1 50e6 50e6
  let held_gain = real(v(if_p, if_n)/v(rf))
  let held_gain_db = db(v(if_p, if_n)/v(rf))
  echo "held_gain_db = $&held_gain_db"
  echo "held_gain_real = $&held_gain"

  noise v(if_p, if_n) vrf lin 1 50e6 50e6
  let nf_held_db = 10*log10(inoise_spectrum^2/$source_density)
  echo "nf_held_db = $&nf_held_db"
  if nf_held_db > $worst_nf
    set worst_nf = "$&nf_held_db"
  end
end

let nf_dsb_db = $worst_nf + 10*log10(pi^2/8)
echo "nf_dsb_db = $&nf_dsb_db"
.endc
.end
