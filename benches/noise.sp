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

* RF port: 50 ohm, DC block
VRF  rf_src 0 dc 0 ac 1
RRF  rf_src rf_ac 50
CRF  rf_ac rf 100p

.include benches/pins.spice
.include benches/lo_hold.spice

* detached 50 ohm pair, whose input noise gives 4kTR at the run's temperature
VREF ref_src 0 dc 0 ac 1
RRA  ref_src ref 50
RRB  ref 0 50

* ----------------------------------------------------------------------------
* LO states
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
