lo_startup: LO buffer reference current after a supply ramp from 0 V
* ============================================================================
* lo_startup.sp: start-up of the LO buffer's reference loop
* ============================================================================
.include cells/anamix.spice

* ----------------------------------------------------------------------------
* supply and bias ramps
* ----------------------------------------------------------------------------
* With powered = 1 every ramp starts at its final value, which gives the
* settled reference from the operating point.
.param code    = 5
.param ramp    = 5u
.param powered = 0

.param bit0 = {code - 2*floor(code/2)}
.param bit1 = {floor(code/2) - 2*floor(code/4)}
.param bit2 = {floor(code/4) - 2*floor(code/8)}
.param bit3 = {floor(code/8)}

XDUT rf lo_p lo_n if_p if_n iref trim0 trim1 trim2 trim3 vdd 0 anamix

VDD  vdd 0         pwl(0 {powered*vdd}      {ramp} {vdd})
IREF vdd iref      pwl(0 {powered*50u}      {ramp} 50u)
VT0  trim0_src 0   pwl(0 {powered*vdd*bit0} {ramp} {vdd*bit0})
VT1  trim1_src 0   pwl(0 {powered*vdd*bit1} {ramp} {vdd*bit1})
VT2  trim2_src 0   pwl(0 {powered*vdd*bit2} {ramp} {vdd*bit2})
VT3  trim3_src 0   pwl(0 {powered*vdd*bit3} {ramp} {vdd*bit3})
RT0  trim0_src trim0 1k
RT1  trim1_src trim1 1k
RT2  trim2_src trim2 1k
RT3  trim3_src trim3 1k

* ----------------------------------------------------------------------------
* sources at rest and next stage
* ----------------------------------------------------------------------------
RRF  rf_ac 0 50
CRF  rf_ac rf 10p
RLOP lop_ac 0 50
CLOP lop_ac lo_p 330f
RLON lon_ac 0 50
CLON lon_ac lo_n 330f

CLP  if_p 0 1p
RLP  if_p 0 10k
CLN  if_n 0 1p
RLN  if_n 0 10k

* ----------------------------------------------------------------------------
* runs
* ----------------------------------------------------------------------------
* The figure is the current of XMP2 into node B, the loop's own output, so
* the LO stays at rest. The slow ramp gives the loop no capacitive kick out
* of its zero-current state, and the fast one gives it the largest.
.control
save @m.xdut.xlo.xmp2.msky130_fd_pr__pfet_01v8[id]

* slow supply ramp from 0 V
tran 2n 8u
meas tran i_slow avg @m.xdut.xlo.xmp2.msky130_fd_pr__pfet_01v8[id] from=7.8u to=8u

* fast supply ramp from 0 V
alterparam ramp = 100n
reset
save @m.xdut.xlo.xmp2.msky130_fd_pr__pfet_01v8[id]
tran 2n 8u
meas tran i_fast avg @m.xdut.xlo.xmp2.msky130_fd_pr__pfet_01v8[id] from=7.8u to=8u

* settled reference at DC supply
alterparam powered = 1
reset
save @m.xdut.xlo.xmp2.msky130_fd_pr__pfet_01v8[id]
tran 2n 8u
meas tran i_settled avg @m.xdut.xlo.xmp2.msky130_fd_pr__pfet_01v8[id] from=7.8u to=8u

* worst of the two ramps
let error_slow = 100*(tran1.i_slow/i_settled - 1)
let error_fast = 100*(tran2.i_fast/i_settled - 1)
let lo_startup_error_pct = error_slow
if abs(error_fast) > abs(error_slow)
  let lo_startup_error_pct = error_fast
end
let lo_startup_settled_ua = 1e6*abs(i_settled)
echo "lo_startup_settled_ua = $&lo_startup_settled_ua"
echo "lo_startup_slow_error_pct = $&error_slow"
echo "lo_startup_fast_error_pct = $&error_fast"
echo "lo_startup_error_pct = $&lo_startup_error_pct"
.endc
.end
